// Physical-only cells (taps, fill, decap) without pins, beside one inverter
module physical_cells (input a, output y);
  sky130_fd_sc_hd__inv_1 inverter (.A(a), .Y(y));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  sky130_fd_sc_hd__fill_1 FILLER_1 ();
  sky130_fd_sc_hd__fill_2 FILLER_2 ();
  sky130_fd_sc_hd__fill_4 FILLER_3 ();
  sky130_fd_sc_hd__fill_8 FILLER_4 ();
  sky130_fd_sc_hd__decap_3 DECAP_1 ();
  sky130_fd_sc_hd__decap_4 DECAP_2 ();
  sky130_fd_sc_hd__decap_6 DECAP_3 ();
  sky130_fd_sc_hd__decap_8 DECAP_4 ();
  sky130_fd_sc_hd__decap_12 DECAP_5 ();
  sky130_ef_sc_hd__decap_12 DECAP_6 ();
endmodule

module physical_cells_check;
  logic a;
  wire  y;
  physical_cells cells (.a(a), .y(y));
  initial begin
    a = 1'b0;
    #1 $display("y = %b", y);
    a = 1'b1;
    #1 $display("y = %b", y);
    $finish;
  end
endmodule
