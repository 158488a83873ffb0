# ZINWA mode cell layout

set cell zinwa_mode
source [file join [file dirname [info script]] devices.tcl]

# Build the mode cell
load zinwa_mode
box 0 0 0 0

# wake-up delay capacitor and its gate resistor
# The capacitor is a p-channel device in accumulation, in an n-well of its own
# tied to dn. It is taller than the latch-up reach of one tap, so a second
# n-well tap runs above its gate bar. The resistor stands outside the n-well.
puts "zinwa_mode: placing the delay capacitor"
set y0 0
lassign [mos_row 0 0 [expr {$y0 + 500}] {
    {Cd pfet 25 10 4 cg dn dn}
}] right0 top0
paint_rect nwell -100 $y0 [expr {$right0 + 700}] [expr {$top0 + 250}]
tap 0 n 200 [expr {$right0 + 600}] [expr {$y0 + 150}] dn
tap 0 n 200 [expr {$right0 + 600}] [expr {$top0 + 100}] dn
# the supply-rise hold's capacitor beside it, the same way in an n-well on x
set xh [expr {$right0 + 1000}]
lassign [mos_row 0 [expr {$xh + 100}] [expr {$y0 + 500}] {
    {Ch pfet 25 12 2 cg x x}
}] right0 toph
paint_rect nwell $xh $y0 [expr {$right0 + 700}] [expr {$toph + 250}]
tap 0 n [expr {$xh + 300}] [expr {$right0 + 600}] [expr {$y0 + 150}] x
tap 0 n [expr {$xh + 300}] [expr {$right0 + 600}] [expr {$toph + 100}] x
lassign [resistor 0 Rcg [expr {$right0 + 1300}] [expr {$y0 + 500}] 10.7 vdd cg] \
    xc ylow yhigh right0 top
set top0 [expr {max($top0, $toph, $top)}]
set base [expr {$top0 + 500}]
set ceiling [channel 0 $base {dn cg x vdd}]

# bias-good detector, long pull-downs and trickle sink
puts "zinwa_mode: placing the bias-good detector"
set y1 [expr {$ceiling + 400}]
lassign [mos_row 1 0 [expr {$y1 + 500}] {
    {Mgn1 nfet 0.42 18 1 vdd ok gs}
    {Mgn2 nfet 0.42 18 1 vdd gs vss}
    {Mnbn nfet 3 1 1 nb nb vss}
    {Mdt nfet 0.42 15 1 nb dt vss}
    {Mhs nfet 0.42 0.5 1 w dn dt}
    {Mdl nfet 0.42 1 1 bg dn vss}
}] right1 top1
tap 1 p 200 [expr {$right1 + 600}] [expr {$y1 + 150}] vss
set base [expr {$top1 + 400}]
set ceiling [channel 1 $base {ok gs nb dt dn bg w vdd vss}]

# n-channel half of the mode gates
puts "zinwa_mode: placing the mode gates"
set y2 [expr {$ceiling + 400}]
lassign [mos_row 2 0 [expr {$y2 + 500}] {
    {Mb2n nfet 0.5 0.15 1 dn bg vss}
    {Min nfet 0.5 0.15 1 bypass bypassb vss}
    {Me1n nfet 1.5 0.15 1 en enintb e1}
    {Me2n nfet 1.5 0.15 1 bypassb e1 e2}
    {Me3n nfet 1.5 0.15 1 bg e2 vss}
    {Meon nfet 1 0.15 1 enintb enint vss}
    {Mm1n nfet 1 0.15 1 en bypb m1}
    {Mm2n nfet 1 0.15 1 bypass m1 m2}
    {Mm3n nfet 1 0.15 1 ok m2 vss}
    {Ml1n nfet 1 0.15 1 cas1 casl vss}
    {Ml2n nfet 1 0.15 1 cas2 casl vss}
    {Mcn nfet 0.5 0.15 1 casl casn vss}
    {Ms1n nfet 1 0.15 1 bypb swn vss}
    {Ms2n nfet 1 0.15 1 casn swn vss}
    {Ms3n nfet 0.5 0.15 1 swn swb vss}
    {Csw nfet 4 2 1 swb vss vss}
    {Mhd nfet 0.42 2 1 x x vss}
    {Mho nfet 4.2 2 2 x w vss}
}] right2 top2
tap 2 p 200 [expr {$right2 + 600}] [expr {$y2 + 150}] vss
set base [expr {$top2 + 400}]
set ceiling [channel 2 $base {dn bg ok bypass bypassb en enintb e1 e2 enint bypb m1 m2 cas1 cas2 casl
    casn swn swb x w vss}]

# p-channel half of the mode gates and the mirror units
puts "zinwa_mode: placing the p-channel row"
set y3 [expr {$ceiling + 600}]
lassign [mos_row 3 0 [expr {$y3 + 500}] {
    {Mgp pfet 4 1 1 iref ok vdd}
    {Mnbp pfet 1 1 1 iref nb vdd}
    {Mdr pfet 1 0.15 1 ok dn vdd}
    {Mb2p pfet 1 0.15 1 dn bg vdd}
    {Mip pfet 1 0.15 1 bypass bypassb vdd}
    {Me1p pfet 1 0.15 1 en enintb vdd}
    {Me2p pfet 1 0.15 1 bypassb enintb vdd}
    {Me3p pfet 1 0.15 1 bg enintb vdd}
    {Meop pfet 2 0.15 1 enintb enint vdd}
    {Mm1p pfet 1 0.15 1 en bypb vdd}
    {Mm2p pfet 1 0.15 1 bypass bypb vdd}
    {Mm3p pfet 1 0.15 1 ok bypb vdd}
    {Mcp pfet 1 0.15 1 casl casn vdd}
    {Ms1p pfet 0.42 8 1 bypb swn vdd}
    {Ms3p pfet 1 0.15 1 swn swb vdd}
    {Mhp pfet 0.42 18 1 iref w vdd}
}] right3 top3
paint_rect nwell -100 $y3 [expr {$right3 + 700}] [expr {$top3 - 60}]
tap 3 n 200 [expr {$right3 + 600}] [expr {$y3 + 150}] vdd
set base [expr {$top3 + 400}]
set ceiling [channel 3 $base {iref ok nb dn bg bypass bypassb en enintb enint bypb casl casn
    swn swb w vdd}]

# RF switches and their gate drivers along the top edge
# The switches lead the row with a wider gap at each RF terminal, the output
# bleed sits beside the series switch's rf_out end, and the drivers follow, so
# that sw and swp stay in this row's channel.
puts "zinwa_mode: placing the RF switches"
set y4 [expr {$ceiling + 600}]
lassign [mos_row 4 0 [expr {$y4 + 500}] {
    {Msg nfet 5 0.15 4 sw g1 s1}
}] x top4
lassign [mos_row 4 [expr {$x + 300}] [expr {$y4 + 500}] {
    {Mbp nfet 5 0.15 10 sw rf_out rf_in}
}] x top
set top4 [expr {max($top4, $top)}]
lassign [resistor 4 Rbleed [expr {$x + 500}] [expr {$y4 + 500}] 5.35 rf_out vss] \
    xc ylow yhigh x top
set top4 [expr {max($top4, $top)}]
lassign [mos_row 4 [expr {$x + 300}] [expr {$y4 + 500}] {
    {Mwh nfet 6 0.15 2 casn sw vss}
    {Mwn nfet 0.42 4 1 swb sw vss}
    {Mvn nfet 0.42 4 1 sw swp vss}
}] x top
set top4 [expr {max($top4, $top)}]
tap 4 p 200 [expr {$x + 100}] [expr {$y4 + 150}] vss
set well [expr {$x + 300}]
lassign [mos_row 4 $well [expr {$y4 + 500}] {
    {Mwp pfet 0.42 4 1 swb sw vdd}
    {Mvp pfet 0.42 4 1 sw swp vdd}
    {Mvh pfet 4 0.15 1 casl swp vdd}
    {Msd pfet 5 0.15 10 swp d2 vdd}
    {Ml1p pfet 0.42 8 1 vss casl vdd}
}] right4 top
set top4 [expr {max($top4, $top)}]
paint_rect nwell $well $y4 [expr {$right4 + 700}] [expr {$top4 - 60}]
tap 4 n [expr {$well + 200}] [expr {$right4 + 600}] [expr {$y4 + 150}] vdd
set base [expr {$top4 + 400}]
set ceiling [channel 4 $base {s1 g1 rf_in rf_out d2 sw swp casn swb casl vss vdd}]

# trunks on the right, and the labelled ports
puts "zinwa_mode: joining the channels"
set right 0
foreach r [list $right0 $right1 $right2 $right3 $right4] { set right [expr {max($right, $r)}] }
set ports {rf_in rf_out g1 s1 d2 en bypass iref cas1 cas2 enint vdd vss}
spine [expr {$right + 1200}] $ports $ports {}

# check and write
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "zinwa_mode: cell %.2f by %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
drc check
drc catchup
set errors [drc list count total]
puts "zinwa_mode: DRC count $errors"
save zinwa_mode
gds write zinwa_mode.gds
quit -noprompt
