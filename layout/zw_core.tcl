# zw_core layout: kit device generators wired on fixed m3 tracks

# Sizes: W per finger, L, fingers per device (um)
# Totals must equal the schematic. Interleaved devices go in finger pairs, so their counts are even.
set size(m5)   {12 12 2}
set size(m8)   {12 8 4}   ;# M8, M10 and the M10 copy, one row in one well
set size(m12)  {4 8 4}    ;# M12 with its copy, and the fold diode with its copy
set size(mf)   {12 2 8}
set size(pb)   {12 8 1}
set size(pbc)  {12 4 1}   ;# xpb's cascode, in a well of its own on pb
set size(sh)   {8 2 2}    ;# shift copy, 16 um in two fingers to keep the feed row's height
set size(nb)   {16 8 2}   ;# each of the stacked halves, nb0 nb2 and nb1 nb3
set size(sf)   {12 1 2}
set size(ps)   {12 4 1}
set size(k)    {12 2}     ;# copy cascodes, one finger each on a shared drain
set size(mi)   {24 8 6}   ;# subtractor mirror, input and output interleaved
set size(qi)   {24 4 6}
set size(pr)   {12 4 1}
set size(rc)   {12 2 1}
set size(rm)   {12 6 1}
set size(lr)   {8 4 1}
set size(ld)   {12 8 1}
set size(rz)   {0.6 12}
set size(rs)   {0.35 11.5 12}  ;# shift resistor: W, L, segments in series
set size(cb)   {15 15}
set size(cc)   {40 40}
set size(lc)   {1 4 1}    ;# cascode line of xpb: sink pair and narrow diode
set size(lcd)  {1 20 1}   ;# L of 24 has no model bin
set size(shd)  {16 2 1}   ;# shift line: diode, fixed current, long NMOS diode
set size(sc)   {3 4 1}
set size(sn)   {1 20 1}

set pitch 0.9            ;# m3 track pitch
set top zw_core
set dir [file dirname [file normalize [info script]]]
set out [file join $dir .. build layout]
file mkdir $out
cd $out
# start from no cells: load would otherwise read the last run's views and draw over them
foreach f [glob -nocomplain *.mag $top.gds] { file delete $f }

# Drawing helpers
proc g {v} { return [expr {round($v * 200) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
  box values [g [expr {min($x0,$x1)}]]um [g [expr {min($y0,$y1)}]]um \
      [g [expr {max($x0,$x1)}]]um [g [expr {max($y0,$y1)}]]um
  paint $layer
}
proc at {x y s} {
  set h [expr {$s / 2.0}]
  box values [g [expr {$x - $h}]]um [g [expr {$y - $h}]]um [g [expr {$x + $h}]]um [g [expr {$y + $h}]]um
}
proc via {n x y} {
  switch $n {
    0 { at $x $y 0.17; sky130::mcon_draw }
    1 { at $x $y 0.26; sky130::via1_draw }
    2 { at $x $y 0.28; sky130::via2_draw }
    3 { at $x $y 0.32; sky130::via3_draw }
  }
}
proc vwire {layer x y0 y1 {w 0.3}} {
  if {abs($y1 - $y0) > 0.001} { rect $layer [expr {$x - $w/2}] $y0 [expr {$x + $w/2}] $y1 }
}
proc hwire {layer y x0 x1 {w 0.4}} { rect $layer $x0 [expr {$y - $w/2}] $x1 [expr {$y + $w/2}] }

# Device cells from the kit's generators, one cell per size
proc devcell {type w l nf} {
  set name [string map {. p} "zw_${type}_w${w}_l${l}_nf${nf}"]
  if {[lsearch [cellname list allcells] $name] < 0} {
    set p [dict merge [sky130::sky130_fd_pr__${type}fet_g5v0d10v5_defaults] \
        [list w $w l $l nf $nf guard 1 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100 viagt 100]]
    set here [cellname list self]
    load $name
    sky130::sky130_fd_pr__${type}fet_g5v0d10v5_draw $p
    save $name
    load $here
  }
  return $name
}

# Place a MOS with its ring top at ytop; stripes and gates name their nets left to right.
# Every terminal drops on m2 to its net's track in channel ch above the row.
proc mos {ch type w l x ytop stripes gates ring} {
  set nf [llength $gates]
  set dx [expr {$l + 0.29}]
  set hw [expr {$w / 2.0}]
  if {$type eq "n"} {
    set yc [expr {$ytop - $hw - 0.81}]; set off 0.155; set gy 0.12
  } else {
    set yc [expr {$ytop - $hw - 0.835}]; set off 0.18; set gy 0.14
  }
  set half [expr {$nf * $dx / 2.0}]
  set xc [expr {$x + $half + 1.2}]
  box values 0 0 0 0
  getcell [devcell $type $w $l $nf] child 0 0 parent [g $xc]um [g $yc]um
  set ys [expr {$yc + $hw - $off - 0.13}]
  set i 0
  foreach net $stripes {
    term $ch $net [expr {$xc - $half + $i * $dx}] $ys
    incr i
  }
  set i 0
  foreach net $gates {
    term $ch $net [expr {$xc - $half + ($i + 0.5) * $dx}] [expr {$yc + $hw + $gy}]
    incr i
  }
  term $ch $ring [expr {$xc + $half + 0.47}] [expr {$yc + $hw + ($type eq "n" ? 0.81 : 0.835)}]
  return [expr {$x + 2 * $half + 2.4}]
}

# Single device: sources on even stripes
proc simple {d s g} {
  set nf [lindex $::size($d) 2]
  set st {}
  for {set i 0} {$i <= $nf} {incr i} { lappend st [expr {$i % 2 ? [lindex $s 1] : [lindex $s 0]}] }
  return [list $st [lrepeat $nf $g]]
}

# Devices sharing a source, interleaved in finger pairs, mirrored about the centre, a dummy at each end
# devs: list of {drain gate pairs}
proc pairs {src devs} {
  set first {}; set mid {}
  set n [llength $devs]
  set left {}
  foreach d $devs { lappend left [lindex $d 2] }
  set more 1
  while {$more} {
    set more 0
    for {set i 0} {$i < $n} {incr i} {
      if {[lindex $left $i] >= 2} {
        lappend first $i; lset left $i [expr {[lindex $left $i] - 2}]; set more 1
      }
    }
  }
  for {set i 0} {$i < $n} {incr i} { if {[lindex $left $i] == 1} { lappend mid $i } }
  set seq [concat $first $mid [lreverse $first]]
  set st [list $src $src]
  set gt [list $src]
  foreach i $seq {
    lassign [lindex $devs $i] dn gn
    lappend st $dn $src
    lappend gt $gn $gn
  }
  lappend st $src
  lappend gt $src
  return [list $st $gt]
}

# Channels and tracks
proc chan {ch y0 nets} {
  set i 0
  foreach net $nets {
    set ::trk($ch,$net) [expr {$y0 + $i * $::pitch}]
    incr i
  }
  set ::chtop($ch) [expr {$y0 + ($i - 1) * $::pitch}]
}
proc extent {ch net x} {
  if {![info exists ::trk($ch,$net)]} { error "no track for $net in $ch" }
  if {[info exists ::ext($ch,$net)]} {
    lassign $::ext($ch,$net) a b
    set ::ext($ch,$net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
  } else {
    set ::ext($ch,$net) [list $x $x]
  }
}
proc term {ch net x y} {
  via 1 $x $y
  extent $ch $net $x
  set ty $::trk($ch,$net)
  vwire m2 $x $y $ty
  via 2 $x $ty
}
# m4 riser joining a net's tracks in several channels, and reaching out to the given ends
proc riser {net x chs {ends {}}} {
  set ys $ends
  foreach ch $chs {
    set ty $::trk($ch,$net)
    extent $ch $net $x
    via 3 $x $ty
    lappend ys $ty
  }
  vwire m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
}
proc tracks {} {
  foreach key [array names ::ext] {
    lassign [split $key ,] ch net
    lassign $::ext($key) a b
    hwire m3 $::trk($ch,$net) [expr {$a - 0.25}] [expr {$b + 0.25}]
  }
  array unset ::ext
  array unset ::trk
}

# ---------------------------------------------------------------- loop block
# One loop with its two subtractor copies; NMOS rows at the bottom (the band centre), PMOS at the top.
load zw_core_loop
set bw 126.0                       ;# block width
lassign $size(m12) w12 l12 f12
lassign $size(m8) w8 l8 f8

# Row tops: a row's ring top sits above the previous channel by its device height
proc above {ylow w type} {
  return [expr {$ylow + 1.0 + $w + ($type eq "n" ? 1.95 : 2.145)}]
}

# N2 (band centre): fold diode with its copy, M5, and the two copy cascodes sharing their drain
lassign $size(k) wk lk
lassign $size(m5) w5 l5
set yN2 [above -0.5 [expr {max($w12, $wk, $w5)}] n]
chan n2 [expr {$yN2 + 1.2}] {VSS f c1 c0 out vcc n1}
lassign [pairs VSS [list [list f f [expr {$f12 / 2}]] [list c1 f [expr {$f12 / 2}]]]] st gt
set x [mos n2 n $w12 $l12 2.0 $yN2 $st $gt VSS]
lassign [simple m5 {VSS n1} n1] st gt
set x [mos n2 n $w5 $l5 [expr {$x + 1.0}] $yN2 $st $gt VSS]
set x [mos n2 n $wk $lk [expr {$x + 1.0}] $yN2 {c0 out c1} {vcc vcc} VSS]

# N1: M12 with its copy, and the IB sink of M8 (nb0 nb2 under nb1 nb3)
lassign $size(nb) wnb lnb fnb
set yN1 [above $::chtop(n2) [expr {max($w12, $wnb)}] n]
chan n1 [expr {$yN1 + 1.2}] {VSS in c0 nb0 y vbn}
lassign [pairs VSS [list [list in in [expr {$f12 / 2}]] [list c0 in [expr {$f12 / 2}]]]] st gt
set x [mos n1 n $w12 $l12 2.0 $yN1 $st $gt VSS]
set st [lrange [concat [lrepeat $fnb VSS nb0 y nb0] VSS] 0 [expr {2 * $fnb}]]
set x [mos n1 n $wnb $lnb [expr {$x + 1.0}] $yN1 $st [lrepeat [expr {2 * $fnb}] vbn] VSS]
set dnw [expr {$yN1 + 1.6}]         ;# deep n-well edge

# P2: M8, M10 and the M10 copy in the well of S
set yP2 [expr {$dnw + 4.6 + 0.475 + $w8 + 1.67}]
chan p2 [expr {$yP2 + 1.3}] {s y in f n1}
lassign [pairs s [list [list y n1 [expr {$f8 / 2}]] [list in in [expr {$f8 / 2}]] [list f in [expr {$f8 / 2}]]]] st gt
mos p2 p $w8 $l8 2.0 $yP2 $st $gt s

# P1: feed device, IB source into M5 with its cascode, level shift with its well shift
lassign $size(mf) wf lf
lassign $size(pb) wpb lpb
lassign $size(pbc) wpbc lpbc
lassign $size(sh) wsh lsh
lassign $size(ps) wps lps
lassign $size(sf) wsf lsf
lassign $size(rz) wr lr
set rh [expr {$lr / 2.0 + 2.645}]   ;# resistor ring, centre to top
set yP1 [expr {max([above $::chtop(p2) [expr {max($wf, $wpb, $wpbc, $wsh, $wps, $wsf)}] p], $::chtop(p2) + 1.6 + 2 * $rh)}]
chan p1 [expr {$yP1 + 1.3}] {VDDA VSS s fg n1 vbl ps0 vbp vcp y yc pb vcl bw vshift}
lassign [simple mf {VDDA s} fg] st gt
set x [mos p1 p $wf $lf 2.0 $yP1 $st $gt VDDA]
lassign [simple pb {VDDA pb} vbl] st gt
set x [mos p1 p $wpb $lpb [expr {$x + 2.2}] $yP1 $st $gt VDDA]
lassign [simple pbc {pb n1} vcl] st gt
set x [mos p1 p $wpbc $lpbc [expr {$x + 2.2}] $yP1 $st $gt pb]
lassign [simple sh {VDDA bw} vshift] st gt
set x [mos p1 p $wsh $lsh [expr {$x + 2.2}] $yP1 $st $gt VDDA]
lassign [simple ps {VDDA ps0} vbp] st gt
set x [mos p1 p $wps $lps [expr {$x + 2.2}] $yP1 $st $gt VDDA]
lassign [simple ps {ps0 fg} vcp] st gt
set x [mos p1 p $wps $lps [expr {$x + 2.2}] $yP1 $st $gt ps0]
lassign [simple sf {fg VSS} y] st gt
set x [mos p1 p $wsf $lsf [expr {$x + 2.2}] $yP1 $st $gt bw]
# zero resistor on the substrate, y at the top end
set p [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list w $wr l $lr viagt 100 viagb 100]]
load zw_rz; sky130::sky130_fd_pr__res_high_po_0p35_draw $p; save zw_rz; load zw_core_loop
set rx [expr {$x + 3.0}]
set ry [expr {$yP1 - $rh}]
box values 0 0 0 0
getcell zw_rz child 0 0 parent [g $rx]um [g $ry]um
term p1 y $rx [expr {$ry + $lr / 2.0 + 1.0}]
set yb [expr {$ry - $lr / 2.0 - 1.0}]
hwire m1 $yb $rx [expr {$rx + 1.8}] 0.3
term p1 yc [expr {$rx + 1.8}] $yb
term p1 VSS [expr {$rx - 0.75}] [expr {$ry + $rh}]
# shift resistor: segments side by side, joined on m2 alternately at the bottom and the top
lassign $size(rs) wrs lrs nrs
set p [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list w $wrs l $lrs viagt 100 viagb 100]]
load zw_rs; sky130::sky130_fd_pr__res_high_po_0p35_draw $p; save zw_rs; load zw_core_loop
set rsh [expr {$lrs / 2.0 + 2.645}]
set rsy [expr {$yP1 - $rh}]
set rspitch 2.6
set rsx0 [expr {$rx + 4.0}]
for {set k 0} {$k < $nrs} {incr k} {
  set sx [expr {$rsx0 + $k * $rspitch}]
  box values 0 0 0 0
  getcell zw_rs child 0 0 parent [g $sx]um [g $rsy]um
  term p1 VSS [expr {$sx - 0.75}] [expr {$rsy + $rsh}]
  set ytopc [expr {$rsy + $lrs / 2.0 + 1.0}]
  set ybotc [expr {$rsy - $lrs / 2.0 - 1.0}]
  if {$k == 0} { term p1 bw $sx $ytopc }
  if {$k == $nrs - 1} { term p1 fg $sx [expr {$k % 2 ? $ytopc : $ybotc}] }
  if {$k < $nrs - 1} {
    set yj [expr {$k % 2 ? $ytopc : $ybotc}]
    via 1 $sx $yj; via 1 [expr {$sx + $rspitch}] $yj
    hwire m2 $yj $sx [expr {$sx + $rspitch}] 0.3
  }
}
set xrsend [expr {$rsx0 + ($nrs - 1) * $rspitch + 1.0}]
# well-shift capacitor over the feed device, bw on the top plate; the row has no m3 and no riser there
lassign $size(cb) wcb lcb
set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $wcb l $lcb]]
load zw_cb; sky130::sky130_fd_pr__cap_mim_m3_1_draw $p; save zw_cb; load zw_core_loop
set cbx [expr {2.0 + $lf * [lindex $size(mf) 2] / 2.0 + 2.0}]
if {$xrsend > $bw - 1.0} { error "shift resistor reaches the next block" }
set cby [expr {$yP1 - $rh}]
box values 0 0 0 0
getcell zw_cb child 0 0 parent [g $cbx]um [g $cby]um
riser bw [expr {$cbx - 2.0}] {p1} [expr {$cby + $lcb / 2.0 - 0.3}]
riser fg [expr {$cbx + $wcb / 2.0 + 0.72}] {p1} [expr {$cby + $lcb / 2.0 - 0.3}]
set bh [expr {$::chtop(p1) + 1.0}]  ;# block height

# globals reach both block edges
foreach {ch nets} {n2 {VSS vcc} n1 {VSS vbn} p1 {VDDA VSS vbl vbp vcp vcl vshift}} {
  foreach net $nets { extent $ch $net 0.25; extent $ch $net [expr {$bw - 0.25}] }
}
# block nets between channels, and the loop's outer pins at the top edge
set blkriser {y {n1 p2 p1} f {n2 p2} c0 {n1 n2} n1 {n2 p2 p1} s {p2 p1}}
set xr 30.0
foreach {net chs} $blkriser { riser $net $xr $chs; set xr [expr {$xr + 1.0}] }
set pinx(in) 60.0; set pinx(out) 61.0; set pinx(yc) 62.0
riser in $pinx(in) {n1 p2} $bh
riser out $pinx(out) {n2} $bh
riser yc $pinx(yc) {p1} $bh
# keep the block's track table for the top level
foreach key [array names trk] { set blktrk($key) $trk($key) }
tracks
save zw_core_loop

# ---------------------------------------------------------------- top cell
load $top
# Common-centroid quad: squarer 1 (1a, 1b) and squarer 2 (2a, 2b) on the diagonals,
# bottom blocks mirrored so that the four NMOS halves share one deep n-well band
set quad {1a 0 0 2a 1 0 2b 0 1 1b 1 1}
foreach {loop col flip} $quad {
  box values 0 0 0 0
  set ox [expr {$col * $bw}]
  if {$flip} {
    getcell zw_core_loop v child 0 0 parent [g $ox]um 0
  } else {
    getcell zw_core_loop child 0 0 parent [g $ox]um 0
  }
}
set qw [expr {2 * $bw}]
box values 0 [g [expr {-$dnw}]]um [g $qw]um [g $dnw]um
sky130::mvdeep_nwell_draw

# block tracks seen from the top cell
set globals {VSS VDDA vbn vcc vbl vbp vcp vcl vshift}
foreach key [array names blktrk] {
  lassign [split $key ,] ch net
  if {[lsearch $globals $net] < 0} continue
  set trk(t$ch,$net) $blktrk($key)
  set trk(b$ch,$net) [expr {-$blktrk($key)}]
  extent t$ch $net [expr {$qw - 0.5}]
  extent b$ch $net [expr {$qw - 0.5}]
}

# outer channels above and below the quad
set ytop [expr {$bh + 1.5}]
chan top $ytop {VSS VDDA vbn vcn vbp vcp vbl vcc d1 ocore yc1a yc2a vcl vshift}
set botnets {VSS yc1b yc2b ocore d1}
chan bot [expr {-$bh - 1.5 - ([llength $botnets] - 1) * $pitch}] $botnets

# loop pins: injection nodes are ports, fold outputs and compensation nodes run to the right column
array set loopout {1a d1 1b d1 2a ocore 2b ocore}
foreach {loop col flip} $quad {
  set ox [expr {$col * $bw}]
  set s [expr {$flip ? -1 : 1}]
  set ch [expr {$flip ? "bot" : "top"}]
  riser $loopout($loop) [expr {$ox + $pinx(out)}] $ch [expr {$s * ($bh - 0.5)}]
  riser yc$loop [expr {$ox + $pinx(yc)}] $ch [expr {$s * ($bh - 0.5)}]
  set pin(i$loop) [list m4 [expr {$ox + $pinx(in)}] [expr {$s * ($bh - 0.5)}]]
}

# global risers at the quad's right edge
set xg [expr {$qw + 1.5}]
foreach net $globals {
  set chs {}
  foreach c [array names trk "*,$net"] { lappend chs [lindex [split $c ,] 0] }
  riser $net $xg [lsort -unique $chs]
  set xg [expr {$xg + 1.0}]
}
# deep n-well ring to VDDA
chan dnw 0 {VDDA}
via 0 [expr {$qw + 0.03}] 0
term dnw VDDA [expr {$qw + 0.03}] 0
riser VDDA [expr {$qw + 2.5}] {dnw}

# ---------------------------------------------------------------- right column
set xc0 [expr {$xg + 6.0}]
# compensation capacitors, two under the top channel and two over the bottom one
lassign $size(cc) wc lc
set p [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $wc l $lc]]
load zw_cc; sky130::sky130_fd_pr__cap_mim_m3_1_draw $p; save zw_cc; load $top
set chw [expr {$wc / 2.0 + 0.95}]
set chh [expr {$lc / 2.0 + 0.2}]
set i 0
foreach {loop ch} {1a top 2a top 2b bot 1b bot} {
  set cx [expr {$xc0 + $chw + ($i % 2) * (2 * $chw + 2.0)}]
  set cy [expr {$ch eq "top" ? $ytop - 1.5 - $chh : $::chtop(bot) + 1.5 + $chh}]
  box values 0 0 0 0
  getcell zw_cc child 0 0 parent [g $cx]um [g $cy]um
  set edge [expr {$ch eq "top" ? $cy + $chh - 0.5 : $cy - $chh + 0.5}]
  riser yc$loop [expr {$cx - 2.0}] $ch $edge
  riser VSS [expr {$cx + $wc / 2.0 + 0.72}] $ch $edge
  incr i
}

# subtractor rows between the capacitors
lassign $size(mi) wmi lmi fmi
lassign $size(qi) wq lq
lassign $size(pr) wpr lpr
lassign $size(rc) wrc lrc
lassign $size(rm) wrm lrm
lassign $size(lr) wlr llr
lassign $size(ld) wld lld
set yR2 [above [expr {$::chtop(bot) + 3.0 + $lc}] [expr {max($wq, $wpr, $wld, $wrc, $wrm, $wlr)}] p]
chan r2 [expr {$yR2 + 1.3}] {VDDA pr0 vcc vbp vcp vbl pi po d1 ocore VSS rc lr0 vbn vcn}
lassign [simple pr {VDDA pr0} vbp] st gt
set x [mos r2 p $wpr $lpr $xc0 $yR2 $st $gt VDDA]
lassign [simple pr {pr0 vcc} vcp] st gt
set x [mos r2 p $wpr $lpr [expr {$x + 2.2}] $yR2 $st $gt pr0]
lassign [simple ld {VDDA vbl} vbl] st gt
set x [mos r2 p $wld $lld [expr {$x + 2.2}] $yR2 $st $gt VDDA]
lassign [simple qi {pi d1} vcp] st gt
set x [mos r2 p $wq $lq [expr {$x + 2.2}] $yR2 $st $gt pi]
lassign [simple qi {po ocore} vcp] st gt
set x [mos r2 p $wq $lq [expr {$x + 2.2}] $yR2 $st $gt po]
# copy cascode line and loop IB line, NMOS on the substrate
lassign [simple rc {rc vcc} vcc] st gt
set x [mos r2 n $wrc $lrc [expr {$x + 2.2}] $yR2 $st $gt VSS]
lassign [simple rm {VSS rc} rc] st gt
set x [mos r2 n $wrm $lrm [expr {$x + 1.0}] $yR2 $st $gt VSS]
lassign [simple lr {VSS lr0} vbn] st gt
set x [mos r2 n $wlr $llr [expr {$x + 1.0}] $yR2 $st $gt VSS]
lassign [simple lr {lr0 vbl} vcn] st gt
set xend [mos r2 n $wlr $llr [expr {$x + 1.0}] $yR2 $st $gt VSS]

set yR3 [above [expr {$::chtop(r2) + 1.5}] $wmi p]
chan r3 [expr {$yR3 + 1.3}] {VDDA d1 pi po}
lassign [pairs VDDA [list [list pi d1 [expr {$fmi / 2}]] [list po d1 [expr {$fmi / 2}]]]] st gt
set x [mos r3 p $wmi $lmi $xc0 $yR3 $st $gt VDDA]
set xend [expr {max($xend, $x, $xc0 + 4 * $chw + 2.0)}]

# R4: cascode line of xpb and the well-shift line
lassign $size(lc) wlc llc
lassign $size(lcd) wlcd llcd
lassign $size(shd) wshd lshd
lassign $size(sc) wsc lsc
lassign $size(sn) wsn lsn
set yR4 [above [expr {$::chtop(r3) + 1.5}] [expr {max($wlc, $wlcd, $wshd, $wsc, $wsn)}] p]
chan r4 [expr {$yR4 + 1.3}] {VDDA VSS vbn vcn vbp vcl vshift lc0}
lassign [simple lcd {VDDA vcl} vcl] st gt
set x [mos r4 p $wlcd $llcd $xc0 $yR4 $st $gt VDDA]
lassign [simple shd {VDDA vshift} vshift] st gt
set x [mos r4 p $wshd $lshd [expr {$x + 2.2}] $yR4 $st $gt VDDA]
lassign [simple sc {VDDA vshift} vbp] st gt
set x [mos r4 p $wsc $lsc [expr {$x + 2.2}] $yR4 $st $gt VDDA]
lassign [simple lc {VSS lc0} vbn] st gt
set x [mos r4 n $wlc $llc [expr {$x + 2.2}] $yR4 $st $gt VSS]
lassign [simple lc {lc0 vcl} vcn] st gt
set x [mos r4 n $wlc $llc [expr {$x + 1.0}] $yR4 $st $gt VSS]
lassign [simple sn {VSS vshift} vshift] st gt
set x [mos r4 n $wsn $lsn [expr {$x + 1.0}] $yR4 $st $gt VSS]
set xend [expr {max($xend, $x)}]
if {$::chtop(r4) + 1.5 > $ytop - 3.0 - $lc} { error "subtractor rows reach the upper capacitors" }

# right column risers
set xr [expr {$xend + 1.0}]
foreach {net chs} {VSS {top r2 r4} VDDA {top r2 r3 r4} vbn {top r2 r4} vcn {top r2 r4} vbp {top r2 r4} vcp {top r2}
                   vbl {top r2} vcc {top r2} d1 {top bot r2 r3} ocore {top bot r2} pi {r2 r3} po {r2 r3}
                   vcl {top r4} vshift {top r4}} {
  riser $net $xr $chs
  set xr [expr {$xr + 1.0}]
}

# ports on metal
set xl 0.5
foreach net {VDDA VSS vbn vcn vbp vcp ocore} { set pin($net) [list m3 $xl $trk(top,$net)] }
foreach net {VDDA VSS vbn vcn vbp vcp ocore} { extent top $net [expr {$xl - 0.2}] }
tracks
foreach net {VDDA VSS vbn vcn vbp vcp i1a i1b i2a i2b ocore} {
  lassign $pin($net) layer x y
  at $x $y 0.3
  label $net c $layer
  port make
}
save $top
gds write $top.gds
quit -noprompt
