# ZINWA core layout

set cell zinwa_core
source [file join [file dirname [info script]] devices.tcl]

# Build the core
load zinwa_core
box 0 0 0 0

# stage tubs: each reference beside the device that it mirrors
# The references carry one dummy finger at each end of their own diffusion, on
# their source net, so that their edge fingers see the same neighbours at the
# same pitch as the inner fingers of M1 to M4.
set y0 0
set tubs {
    {1 pw1 dnw1 {
        {M1 nfet 5 0.15 72 g1 x1 s1}
        {Mr1 nfet 5 0.15 4 ga1 xr1 vss 1}
        {Mc1 nfet 5 0.15 4 cas1 ga1 xr1 1}
        {M2 nfet 5 0.15 36 cas1 d1 x1}
        {Mb1 nfet 0.42 3 1 cas1 cas1 vss_in}}}
    {2 pw2 dnw2 {
        {M3 nfet 5 0.15 24 g2 x2 vss}
        {Mr2 nfet 5 0.15 4 ga2 xr2 vss 1}
        {Mc2 nfet 5 0.15 4 cas2 ga2 xr2 1}
        {M4 nfet 5 0.15 24 cas2 d2 x2}
        {Mb2 nfet 0.42 3 1 cas2 cas2 vss}}}
    {q pwq dnwq {
        {Mqr nfet 5 0.15 2 gq xqr vss 1}
        {Mqc nfet 5 0.15 2 casq gq xqr 1}
        {Mq1 nfet 5 0.15 4 gq xq vss}
        {Mq2 nfet 5 0.15 2 casq vdd xq}
        {Mqb nfet 0.42 3 1 casq casq vss}}}
}
set x 0
set top0 0
set boxes {}
foreach tub $tubs {
    lassign $tub suffix pw dnw devices
    set inner [expr {$x + 500}]
    lassign [mos_row 0 $inner [expr {$y0 + 800}] $devices] right top
    set x2 [expr {$right + 800}]
    set y2 [expr {$top + 500}]
    tub 0 $x $y0 $x2 $y2 $pw $dnw
    lappend boxes [list $pw $dnw $x $y0 $x2 $y2]
    set top0 [expr {max($top0, $y2)}]
    set x [expr {$x2 + 1400}]
}
set width $x

# channel above the tubs
set base [expr {$top0 + 400}]
set ceiling [channel 0 $base {d1 x1 d2 x2 xr1 xr2 xqr xq s1 vss vss_in cas1 ga1 g1 cas2 vdd ga2 g2
    gq casq pw1 dnw1 pw2 dnw2 pwq dnwq}]

# substrate devices over a tap to vss
set y1 [expr {$ceiling + 400}]
lassign [mos_row 1 0 [expr {$y1 + 500}] {
    {Minn nfet 0.5 0.15 1 en enb vss}
    {Md1 nfet 1 0.15 1 enb ga1 vss}
    {Md2 nfet 1 0.15 1 enb ga2 vss}
    {Md3 nfet 1 0.15 1 enb cas1 vss}
    {Md4 nfet 1 0.15 1 enb cas2 vss}
    {Mtr nfet 1 0.15 1 enb tm vss}
    {Mna3 nfet 1 0.15 1 tm preset na}
    {Mna4 nfet 1 0.15 1 en na vss}
    {Mla1 nfet 4 2 2 fa1 fa1 vss}
    {Mlb1 nfet 4 2 2 fa1 vpre1 vss}
    {Mla2 nfet 4 2 2 fa2 fa2 vss}
    {Mlb2 nfet 4 2 2 fa2 vpre2 vss}
    {Msw1 nfet 2 0.15 1 preset pw1 vpre1}
    {Msw2 nfet 2 0.15 1 preset pw2 vpre2}
}] right1 top1
tap 1 p 200 [expr {$right1 + 600}] [expr {$y1 + 150}] vss
set base [expr {$top1 + 400}]
set ceiling [channel 1 $base {en enb vss ga1 ga2 cas1 cas2 tm preset na fa1 vpre1 fa2 vpre2 pw1 pw2}]

# p-channel devices, in the vdd n-well and in one n-well for each follower tail
set y2 [expr {$ceiling + 600}]
lassign [mos_row 2 0 [expr {$y2 + 500}] {
    {Minp pfet 1 0.15 1 en enb vdd}
    {Mp0 pfet 4 1 8 iref iref vdd}
    {Mp1 pfet 4 1 30 iref p1 vdd}
    {Ms1 pfet 4 0.15 2 enb ga1 p1}
    {Mp2 pfet 4 1 30 iref p2 vdd}
    {Ms2 pfet 4 0.15 2 enb ga2 p2}
    {Mp3 pfet 4 1 1 iref p3 vdd}
    {Ms3 pfet 1 0.15 1 enb cas1 p3}
    {Mp4 pfet 4 1 1 iref p4 vdd}
    {Ms4 pfet 1 0.15 1 enb cas2 p4}
    {Mna1 pfet 1 0.15 1 en preset vdd}
    {Mna2 pfet 1 0.15 1 tm preset vdd}
    {Mq0 pfet 4 1 15 iref gq vdd}
    {Mq5 pfet 4 1 1 iref casq vdd}
    {Mt1 pfet 4 1 2 iref t1 vdd}
    {Mt2 pfet 4 1 2 iref t2 vdd}
}] right2 top2
paint_rect nwell -100 $y2 [expr {$right2 + 700}] [expr {$top2 - 60}]
tap 2 n 200 [expr {$right2 + 600}] [expr {$y2 + 150}] vdd
set x [expr {$right2 + 1200}]
foreach {tail devices} {
    t1 {{Ma1 pfet 2 1 2 pwq fa1 t1} {Mb1f pfet 2 1 2 vpre1 vpre1 t1}}
    t2 {{Ma2 pfet 2 1 2 pwq fa2 t2} {Mb2f pfet 2 1 2 vpre2 vpre2 t2}}
} {
    set start $x
    lassign [mos_row 2 [expr {$x + 200}] [expr {$y2 + 500}] $devices] right top
    paint_rect nwell $start $y2 [expr {$right + 600}] [expr {$top - 60}]
    tap 2 n [expr {$start + 200}] [expr {$right + 500}] [expr {$y2 + 150}] $tail
    set top2 [expr {max($top2, $top)}]
    set x [expr {$right + 1100}]
}
set right2 $x
set base [expr {$top2 + 400}]
set ceiling [channel 2 $base {en enb vdd iref p1 ga1 p2 ga2 p3 cas1 p4 cas2 preset tm gq casq t1 t2 pwq fa1 vpre1 fa2 vpre2}]

# resistors, with the enable timer as series segments
set y3 [expr {$ceiling + 600}]
set x 300
set top3 $y3
foreach {name l a b} {Rg1 21.5 ga1 g1 Rg2 21.5 ga2 g2 Rf1 32.3 pw1 dnw1 Rf2 32.3 pw2 dnw2 Rfq 32.3 pwq dnwq} {
    lassign [resistor 3 $name $x $y3 $l $a $b] xc ylow yhigh bx2 by2
    set x [expr {$bx2 + 500}]
    set top3 [expr {max($top3, $by2)}]
}
set segments 18
set previous {}
for {set i 0} {$i < $segments} {incr i} {
    set a [expr {$i == 0 ? "en" : ""}]
    set b [expr {$i == $segments - 1 ? "tm" : ""}]
    if {$i % 2} { lassign [list $b $a] a b }
    lassign [resistor 3 Rt$i $x $y3 21.55 $a $b] xc ylow yhigh bx2 by2
    if {$previous ne ""} {
        lassign $previous pxc pylow pyhigh
        set yj [expr {$i % 2 ? $ylow : $yhigh}]
        paint_rect metal1 [expr {$pxc - 25}] [expr {$yj - 25}] [expr {$xc + 25}] [expr {$yj + 25}]
    }
    set previous [list $xc $ylow $yhigh]
    set x [expr {$bx2 + 500}]
    set top3 [expr {max($top3, $by2)}]
}
# The replica well's capacitor ends the resistor row, on the pwq track that
# Rfq already has, so that the core grows no wider and no input track longer.
lassign [mim 3 Cq $x $y3 17 pwq vss] bx2 edge
set x [expr {$bx2 + 500}]
set top3 [expr {max($top3, $edge)}]
set base [expr {$top3 + 600}]
set ceiling [channel 3 $base {en tm ga1 g1 ga2 g2 pw1 dnw1 pw2 dnw2 pwq dnwq vss}]

# MIM capacitors
set y4 [expr {$ceiling + 800}]
set x 0
set top4 $y4
foreach {name w top bottom} {Cex 10 g1 s1 Cf1 30 ga1 vss Cf2 30 ga2 vss
        Cc1 30 cas1 vss_in Cc1h 10 cash vss Cc2 30 cas2 vss Ct1 22 tm vss Ct2 22 tm vss Ct3 22 tm vss
        Ct4 22 tm vss} {
    lassign [mim 4 $name $x $y4 $w $top $bottom] bx2 edge
    set x [expr {$bx2 + 600}]
    set top4 [expr {max($top4, $edge)}]
}
# Rh damps Cc1h's loop across the vss_in and vss bonds. It ends the capacitor
# row, so that its two nets run no long tracks side by side, whose capacitance
# would bypass it.
lassign [resistor 4 Rh $x $y4 0.7 cas1 cash sky130_fd_pr__res_high_po_1p41] xc ylow yhigh bx2 by2
set x [expr {$bx2 + 600}]
set top4 [expr {max($top4, $by2)}]
set base [expr {$top4 + 400}]
set ceiling [channel 4 $base {g1 s1 ga1 vss vss_in ga2 cas1 cash cas2 tm}]

# trunks on the right, and the labelled ports
set right 0
foreach r [list $width $right1 $right2 $x] { set right [expr {max($right, $r)}] }
# The floating wells take the first trunks, with the supplies between them and
# the enable nets, whose edges would otherwise kick the wells through the wiring.
spine [expr {$right + 1200}] {pw1 dnw1 pw2 dnw2 pwq dnwq vss vdd} \
    {g1 s1 d1 g2 d2 en iref vdd vss vss_in pw1 dnw1 pw2 dnw2 pwq dnwq cas1 cas2} {preset vpre1 vpre2}

# check and write
select top cell
drc check
drc catchup
set errors [drc list count total]
puts "zinwa_core: DRC count $errors"
save zinwa_core
gds write zinwa_core.gds
quit -noprompt
