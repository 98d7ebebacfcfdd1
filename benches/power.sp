* zarwatt power: run mode after calibration, both rails, zero and the four full-scale inputs
.include fixture.sp
.control
set wr_singlescale
set wr_vecnames
op
let vdda = v(vdda)
let vddl = v(vddl)
print vdda > power_values.txt
print vddl >> power_values.txt
alter @iix[pwl] = [ 0 0 2u 0 2.02u -10u 4u -10u 4.02u 10u 8u 10u 8.02u -10u 10u -10u ]
alter @iiy[pwl] = [ 0 0 2u 0 2.02u -10u 6u -10u 6.02u 10u 10u 10u ]
tran 10n 10u 0 10n
let ivdda = i(vdda)
let ivddl = i(vddl)
wrdata power.txt ivdda ivddl
echo "t0 t1" > power_windows.txt
echo "1e-6 2e-6" >> power_windows.txt
echo "3e-6 4e-6" >> power_windows.txt
echo "5e-6 6e-6" >> power_windows.txt
echo "7e-6 8e-6" >> power_windows.txt
echo "9e-6 10e-6" >> power_windows.txt
.endc
.end
