# LNA core layout

# Device sizes, one cell each; units of an array share one size
set size(c_s1)      {cmim w=42.325u l=42.325u}
set size(c_s2)      {cmim w=40.75u l=40.75u}
set size(c_mid)     {cmim w=57.7u l=57.7u}
set size(c_e)       {cmim w=58u l=58u}
set size(c_vcc)     {cmim w=58u l=58u}
set size(c_vb)      {cmim w=58u l=58u}
set size(c_b2)      {cmim w=58u l=58u}
set size(c_b2b)     {cmim w=24.2u l=24.2u}
set size(c_in)      {cmim w=11.51u l=11.51u}
set size(c_out)     {cmim w=12.715u l=12.715u}
set size(c_f)       {cmim w=7u l=7u}
set size(c_leg)     {cmim w=36.5u l=36.5u}
set size(m_sw)      {nmosHV w=160u l=0.45u ng=14}
set size(m_clamp)   {nmosHV w=120u l=0.45u ng=8}
set size(m_clamp_b) {nmosHV w=96u l=0.45u ng=8}
set size(m_leg_in)  {nmosHV w=30u l=0.45u ng=3}
set size(m_leg_out) {nmosHV w=50u l=0.45u ng=5}
set size(m_cb)      {nmosHV w=80u l=0.45u ng=8}
set size(m_cc)      {nmosHV w=400u l=0.45u ng=20}
set size(m_en)      {nmosHV w=128u l=0.45u ng=16}
set size(m_pd)      {nmosHV w=40u l=0.45u ng=8}
set size(r_g)       {rhigh w=0.5u l=6.08u b=0}
set size(r_div_top) {rhigh w=0.5u l=15.39u b=0}
set size(r_div_bot) {rhigh w=0.5u l=15.39u b=0}
set size(r_bias_d)  {rhigh w=0.5u l=2.99u b=0}
set size(r_bias_s)  {rhigh w=0.5u l=2.99u b=0}
set size(r_leg_bias) {rhigh w=0.5u l=20u b=0}
set size(r_b2t)     {rhigh w=1u l=2.1u b=0}
set size(r_b2b)     {rhigh w=1u l=12u b=0}
set size(r_bleed)   {rhigh w=1u l=7u b=0}
set size(r_e1)      {rppd w=28u l=2u b=0}
set size(r_o)       {rppd w=0.5u l=14.0u b=0}
set size(r_eb)      {rppd w=2u l=2u b=0}
set size(r_bc)      {rppd w=0.5u l=25u b=0}
set size(r_f)       {rppd w=0.5u l=2.63u b=0}
set size(npn)       {npn13G2}

# Units in each row of the cascode
set units_q1 8
set units_q2 8

set build build/layout

# Device cells and drawing helpers
source layout/drawing.tcl
build_devices lna_core $build/lna_devices.gds

# Substrate tie ring of psd, contacts and metal1 around a box
proc tie_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.8}] \
                           $x1 [expr {$y2 - 0.8}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.8}] $y2 \
                           [expr {$x2 - 0.8}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect metal1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
        rect psc [expr {$a + 0.22}] [expr {$b + 0.22}] [expr {$c - 0.22}] [expr {$d - 0.22}]
    }
}

# Wiring of a multi-finger nmosHV PCell placed at x0 y0. Even source/drain
# strips drop to a metal1 bar below. Odd strips rise through via1 on narrow
# metal2 straps to a metal2 bar above the gate, since a metal2 sheet over
# the fingers adds tens of fF to the drain. The straps and their vias cover
# only the top micron of each strip: along the whole finger they coupled
# the two sides by several fF, which on M_SW feeds rf_in through to rf_out.
# A poly strap with contacts joins the gates. Returns the lower bar, the
# upper bar and the gate bar as boxes.
proc mos_wiring {name x0 y0} {
    set ng [size_of $name ng]
    set finger [expr {double([size_of $name w]) / $ng}]
    set activ [expr {floor($finger * 200 + 1e-6) / 200.0}]
    set pitch 0.83
    set right [expr {$x0 + $ng * $pitch + 0.3}]
    set top [expr {$y0 + $activ}]

    # with an odd count the last strip rises, so the upper bar runs to the end
    set upper_right [expr {$ng % 2 ? $right : $right - 0.6}]
    lassign [finger_strips $x0 $y0 $top $ng $pitch $upper_right] bar upper

    # gate strap
    set gate_right [expr {$x0 + 0.79 + ($ng - 1) * $pitch}]
    rect poly [expr {$x0 + 0.24}] [expr {$top + 0.1}] [expr {$gate_right + 0.1}] [expr {$top + 0.5}]
    set gate [list [expr {$x0 + 0.34}] [expr {$top + 0.19}] $gate_right [expr {$top + 0.9}]]
    rect metal1 {*}$gate
    rect pc [expr {$x0 + 0.34}] [expr {$top + 0.19}] $gate_right [expr {$top + 0.49}]
    return [list $bar $upper $gate]
}

# Gate straps of a PCell whose fingers are split in two groups at finger
# first, each with its own poly strap and metal1 bar. Returns both bars.
proc split_gates {name x0 y0 first} {
    set ng [size_of $name ng]
    set activ [expr {floor(double([size_of $name w]) / $ng * 200 + 1e-6) / 200.0}]
    set pitch 0.83
    set top [expr {$y0 + $activ}]
    set gates {}
    foreach {from to} [list 0 [expr {$first - 1}] $first [expr {$ng - 1}]] {
        set left [expr {$x0 + 0.34 + $from * $pitch}]
        set right [expr {$x0 + 0.79 + $to * $pitch}]
        rect poly $left [expr {$top + 0.1}] $right [expr {$top + 0.5}]
        rect pc [expr {$left + 0.07}] [expr {$top + 0.19}] [expr {$right - 0.07}] [expr {$top + 0.49}]
        set bar [list $left [expr {$top + 0.19}] $right [expr {$top + 0.9}]]
        rect metal1 {*}$bar
        lappend gates $bar
    }
    return $gates
}

# Resistor pin centres: the PCells put both contacts 0.28 um outside the body
proc res_pins {name x y} {
    set w [size_of $name w]
    set l [size_of $name l]
    return [list [expr {$x + $w / 2.0}] [expr {$y - 0.28}] [expr {$y + $l + 0.28}]]
}

# Floor plan, in um from the lower left corner
# Slots of 66 um, five columns and four rows. A capacitor sits 4 um into
# its slot, so neighbouring bottom plates are 6.8 um apart.
set slot 66
proc cap_at {cell name column row} {
    set x [expr {$column * $::slot + 4}]
    set y [expr {$row * $::slot + 4}]
    place $cell $name $x $y
    return [list $x $y]
}

puts "lna_core: placing capacitors"
cap_at c_mid   C_MID   0 3
cap_at c_s1    C_S1    1 3
cap_at c_s2    C_S2    3 3
cap_at c_b2    C_B2    4 3
cap_at c_e     C_E_1   0 1
cap_at c_vcc   C_VCC_3 3 1
cap_at c_vcc   C_VCC_4 4 1
cap_at c_e     C_E_2   0 0
cap_at c_vb    C_VB_1  1 0
cap_at c_vb    C_VB_2  2 0
cap_at c_vcc   C_VCC_1 3 0
cap_at c_vcc   C_VCC_2 4 0

# Transistor rows
# npn13G2 pins relative to the cell origin: emitter metal2 pad at the
# centre, base metal1 bar below it, collector bar above. The substrate ring
# of the cell has no contacts, so contacts are added on its two sides and
# tied to a metal2 vss line across the row. Each contact's pSD overlaps the
# ring's own pSD in the readonly cell, which Magic reports as a CIF
# disagreement between parent and child when it writes the GDS (two a unit,
# 46 in all). The written GDS has pSD over every contact and passes DRC.
set pitch_npn 7.2
set row_q1 152
set row_q2 163
set centre_x 165

proc npn_unit {name x y kind} {
    place npn $name $x $y
    foreach side {-1 1} {
        set cx [expr {$x + $side * 2.9}]
        rect psc [expr {$cx - 0.18}] [expr {$y - 2.8}] [expr {$cx + 0.18}] [expr {$y + 3.2}]
        rect via1 [expr {$cx - 0.1}] [expr {$y + 2.2}] [expr {$cx + 0.1}] [expr {$y + 2.4}]
    }
    switch $kind {
        unit {
            # base down, collector up, emitter to metal3
            rect metal1 [expr {$x - 0.5}] [expr {$y - 4.6}] [expr {$x + 0.5}] [expr {$y - 1.1}]
            rect metal1 [expr {$x - 0.5}] [expr {$y + 1.1}] [expr {$x + 0.5}] [expr {$y + 4.6}]
            rect via2 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        }
        reference {
            # collector up to the vb stack, base down to R_BC
            rect metal1 [expr {$x - 0.4}] [expr {$y + 1.1}] [expr {$x + 0.4}] [expr {$y + 3.8}]
            rect metal1 [expr {$x - 0.9}] 143 [expr {$x - 0.3}] [expr {$y - 1.0}]
        }
        dummy {
            # all terminals shorted to the ring, so LVS drops it
            rect metal1 [expr {$x - 0.35}] [expr {$y - 1.1}] [expr {$x + 0.35}] [expr {$y + 1.1}]
            rect metal1 [expr {$x - 2.8}] [expr {$y - 1.26}] [expr {$x + 2.8}] [expr {$y - 1.02}]
        }
    }
}

proc npn_row {y kinds names} {
    set count [llength $kinds]
    set first [expr {$::centre_x - ($count - 1) / 2.0 * $::pitch_npn}]
    set xs {}
    foreach kind $kinds name $names {
        set x [expr {$first + [llength $xs] * $::pitch_npn}]
        npn_unit $name $x $y $kind
        lappend xs $x
    }
    return $xs
}

puts "lna_core: placing the transistor rows"

# Q1 units with QB in the middle between two dummies, Q2 units above, a
# dummy at each end
set half [expr {$units_q1 / 2}]
set kinds {dummy}
set names {DQ1_L}
for {set i 1} {$i <= $units_q1} {incr i} {
    if {$i == $half + 1} {
        lappend kinds dummy reference dummy
        lappend names DQB_L QB DQB_R
    }
    lappend kinds unit
    lappend names Q1_$i
}
set q1_x [npn_row $row_q1 [concat $kinds dummy] [concat $names DQ1_R]]
set qb_x [lindex $q1_x [expr {$half + 2}]]
set vb_x $centre_x

set kinds {dummy}
set names {DQ2_L}
for {set i 1} {$i <= $units_q2} {incr i} {
    lappend kinds unit
    lappend names Q2_$i
}
set q2_x [npn_row $row_q2 [concat $kinds dummy] [concat $names DQ2_R]]

set q1_right [expr {[lindex $q1_x end] + 3.35}]
set q1_first [expr {[lindex $q1_x 1] - 0.5}]
set q1_last [expr {[lindex $q1_x end-1] + 0.5}]
set q2_first [expr {[lindex $q2_x 1] - 0.5}]

# Tie the rings to vss
foreach y [list $row_q1 $row_q2] {
    rect metal2 111 [expr {$y + 1.9}] $q1_right [expr {$y + 2.7}]
    stack 2 4 110.5 [expr {$y + 1.9}] 112.5 [expr {$y + 2.7}]
}
rect metal4 110.5 130.5 112.5 [expr {$row_q2 + 2.8}]

# emitters: e1 under Q1, mid under Q2
rect metal3 63 [expr {$row_q1 - 0.7}] $q1_last [expr {$row_q1 + 0.7}]
rect metal3 $q2_first [expr {$row_q2 - 0.7}] 208 [expr {$row_q2 + 0.7}]

# Q1 bases, bridged over QB on metal3
rect metal1 88 [expr {$row_q1 - 5.0}] [expr {$qb_x - 2.6}] [expr {$row_q1 - 4.2}]
rect metal1 [expr {$qb_x + 2.6}] [expr {$row_q1 - 5.0}] $q1_last [expr {$row_q1 - 4.2}]
foreach x [list [expr {$qb_x - 3.1}] [expr {$qb_x + 3.1}]] {
    stack 1 3 [expr {$x - 0.5}] [expr {$row_q1 - 5.0}] [expr {$x + 0.5}] [expr {$row_q1 - 4.2}]
}
rect metal3 [expr {$qb_x - 3.6}] [expr {$row_q1 - 5.0}] [expr {$qb_x + 3.6}] [expr {$row_q1 - 4.2}]

# Q1 collectors (mid), bridged over QB on metal2, and Q2 bases (cb2)
rect metal1 $q1_first [expr {$row_q1 + 4.2}] [expr {$qb_x - 2.6}] [expr {$row_q1 + 5.0}]
rect metal1 [expr {$qb_x + 2.6}] [expr {$row_q1 + 4.2}] 217.5 [expr {$row_q1 + 5.0}]
foreach x [list [expr {$qb_x - 3.1}] [expr {$qb_x + 3.1}]] {
    stack 1 2 [expr {$x - 0.5}] [expr {$row_q1 + 4.4}] [expr {$x + 0.5}] [expr {$row_q1 + 5.0}]
}
rect metal2 [expr {$qb_x - 3.6}] [expr {$row_q1 + 4.3}] [expr {$qb_x + 3.6}] [expr {$row_q1 + 5.1}]
rect metal1 $q2_first [expr {$row_q2 - 5.0}] 221 [expr {$row_q2 - 4.2}]

# Q2 emitters down to the Q1 collectors (mid)
rect metal3 206 [expr {$row_q1 + 4.2}] 208 [expr {$row_q2 + 0.7}]
stack 1 3 206 [expr {$row_q1 + 4.2}] 208 [expr {$row_q1 + 5.0}]

# QB: collector up through a stack that fits between the vss tie and the
# mid bridge, then down on metal4 to the vb trunk on metal3
stack 1 4 [expr {$qb_x - 0.4}] [expr {$row_q1 + 3.02}] [expr {$qb_x + 0.4}] [expr {$row_q1 + 3.78}]
rect metal4 [expr {$qb_x - 0.5}] 140 [expr {$qb_x + 0.5}] [expr {$row_q1 + 3.88}]
rect via3 [expr {$qb_x - 0.5}] 140 [expr {$vb_x}] 141
rect metal3 [expr {$vb_x - 1.0}] 64.5 [expr {$vb_x}] 141.2

# QB base out on metal2 to the left, down to R_BC
stack 1 2 [expr {$qb_x - 0.9}] 143 [expr {$qb_x - 0.3}] 143.6
rect metal2 136.5 142.9 [expr {$qb_x - 0.2}] 143.7
rect metal2 136.5 116.9 137.5 143.7

pin e1 3 70 [expr {$row_q1 - 0.7}] 72 [expr {$row_q1 + 0.7}]
pin mid 1 209 [expr {$row_q1 + 4.2}] 211 [expr {$row_q1 + 5.0}]
pin cb2 1 212 [expr {$row_q2 - 5.0}] 214 [expr {$row_q2 - 4.2}]

# vss spine on metal4 between the rows of capacitors
rect metal4 -52 130.5 386 133.5
pin vss 4 20 130.5 24 133.5

# Input: rf_in on TopMetal1 to C_S1 and C_in, C_in bottom plate to the base bar
puts "lna_core: input, clamp and emitter"
place c_in C_in 100 168
rect metal6 -52 193.5 110 197.5
rect metal6 70 193.5 80 203
rect metal6 103 179 109 197.5
pin rf_in 6 -52 193.5 -49 197.5
rect metal5 105.25 146.5 106.75 168
stack 1 5 104.5 146.5 107.5 148.5
pin base 5 105.25 155 106.75 158

# Base clamp M_CB under the base bar: upper bar to base, lower bar to vss.
# Its fingers end at y 145.5 whatever their length, so that the upper bar
# meets the base bar.
set cb_y [expr {145.5 - floor([size_of m_cb w] / [size_of m_cb ng] * 200 + 1e-6) / 200.0}]
place m_cb M_CB 88 $cb_y
lassign [mos_wiring m_cb 88 $cb_y] bar upper gate
rect via1 90 147.05 [expr {[lindex $upper 2] - 0.2}] 147.45
rect metal1 [lindex $bar 0] 131 91 [lindex $bar 3]
stack 1 4 88 131 91 133.5
rect psd 103 [lindex $bar 1] 103.8 145
rect psc 103.22 [expr {[lindex $bar 1] + 0.2}] 103.58 144.8
rect metal1 [lindex $bar 2] [lindex $bar 1] 103.7 [lindex $bar 3]
rect metal1 103.1 [expr {[lindex $bar 1] + 0.1}] 103.7 144.9
rect metal1 69 [lindex $gate 1] [lindex $gate 0] [lindex $gate 3]
rect via1 69.2 [expr {[lindex $gate 1] + 0.1}] 70.8 [expr {[lindex $gate 3] - 0.1}]

# gain_en_b street on metal3
rect metal3 68 185 213 187
pin gain_en_b 3 100 185 104 187

# C_MID bottom plate to the spine
rect metal5 5 199 9 202
stack 4 5 5 199 9 201.5
rect metal4 5 130.5 9 201.5

# Emitter: e1 down to the bottom plates of C_E_1 and C_E_2, R_E1 between
# the plates, emit from the top plates to the edge
rect metal3 63 94 65.5 [expr {$row_q1 + 0.7}]
stack 3 5 63.5 94 66.5 97
rect metal5 60 94 64 97
rect metal6 44 61 56 71
rect metal5 0 62 16 70
rect metal6 0 64 44 68
pin emit 6 0 64 3 68
place r_e1 R_E1 12 65.7
lassign [res_pins r_e1 12 65.7] centre bottom top
rect metal1 16 [expr {$bottom - 0.15}] 21 [expr {$bottom + 0.15}]
stack 1 5 14 64.2 17 65.7
rect metal1 39 [expr {$top - 0.15}] 45 [expr {$top + 0.15}]
stack 1 6 44.5 65 47.5 68

# Bias mirror, ringed by substrate ties
puts "lna_core: bias mirror"
tie_ring 140 88 186 127
place m_pd M_PD 150 100
lassign [mos_wiring m_pd 150 100] bar upper gate
rect metal1 150.5 88.5 151.5 [lindex $bar 3]
rect metal2 155.8 102 [expr {$vb_x + 0.5}] 104.6
stack 2 3 [expr {$vb_x - 1.0}] 102 [expr {$vb_x + 0.1}] 104
rect metal1 [lindex $gate 0] [lindex $gate 1] 151.5 117
stack 1 3 150 117 152.5 119
rect metal3 69 117.5 152.5 119

place m_en M_EN 168 100
lassign [mos_wiring m_en 168 100] bar upper gate
stack 1 3 [expr {$vb_x - 1.0}] 97.5 [expr {$vb_x + 0.1}] 99.5
rect metal1 [expr {$vb_x - 1.0}] [lindex $bar 1] [lindex $bar 0] [lindex $bar 3]
pin iref 2 {*}$upper
pin bias_en 1 {*}$gate

# R_EB: three stripes in series above M_EN, QB's emitter on metal2 to the
# first, the last to the ring
set pins {}
foreach j {1 2 3} x {167 171 175} {
    place r_eb R_EB_$j $x 113
    lappend pins [res_pins r_eb $x 113]
}
lassign [lindex $pins 0] centre bottom top
rect metal1 [expr {$centre - 0.3}] $top [expr {$centre + 0.3}] 121
rect via1 [expr {$centre - 0.15}] 120.2 [expr {$centre + 0.15}] 120.8
rect metal2 [expr {$qb_x + 0.35}] 120.1 [expr {$centre + 0.3}] 120.9
rect metal2 [expr {$qb_x + 0.35}] 120.1 [expr {$qb_x + 0.9}] [expr {$row_q1 - 0.5}]
foreach {a b side} {0 1 bottom 1 2 top} {
    set y [lindex [lindex $pins $a] [expr {$side eq "bottom" ? 1 : 2}]]
    rect metal1 [expr {[lindex [lindex $pins $a] 0] - 0.3}] [expr {$y - 0.15}] \
        [expr {[lindex [lindex $pins $b] 0] + 0.3}] [expr {$y + 0.15}]
}
lassign [lindex $pins 2] centre bottom top
rect metal1 [expr {$centre - 0.3}] [expr {$bottom - 0.15}] 185.5 [expr {$bottom + 0.15}]

# R_BC: five stripes in series left of the mirror, vb on metal3 to the
# first, QB's base from the last
set pins {}
foreach j {1 2 3 4 5} x {118 121 124 127 130} {
    place r_bc R_BC_$j $x 92
    lappend pins [res_pins r_bc $x 92]
}
foreach {a b side} {0 1 top 1 2 bottom 2 3 top 3 4 bottom} {
    set y [lindex [lindex $pins $a] [expr {$side eq "bottom" ? 1 : 2}]]
    rect metal1 [expr {[lindex [lindex $pins $a] 0] - 0.2}] [expr {$y - 0.15}] \
        [expr {[lindex [lindex $pins $b] 0] + 0.2}] [expr {$y + 0.15}]
}
lassign [lindex $pins 0] centre bottom top
rect metal1 116.7 [expr {$bottom - 0.15}] [expr {$centre + 0.2}] [expr {$bottom + 0.15}]
stack 1 3 116.7 91.3 117.7 92.1
rect metal3 116.6 91.2 [expr {$vb_x}] 92.2
lassign [lindex $pins 4] centre bottom top
rect metal1 [expr {$centre - 0.2}] [expr {$top - 0.15}] 137.5 [expr {$top + 0.15}]
stack 1 2 136.5 116.9 137.5 117.7

# ring to the spine
rect metal1 150 126.2 153 130
stack 1 4 150 129.5 153 133

# gain_en_b down to the mirror on metal2
rect metal2 69 117.5 71 187
rect via2 69 185 71 187
rect via2 69 117.5 71 119

# vb to C_VB_1 and C_VB_2
stack 3 6 [expr {$vb_x - 1.5}] 64.5 [expr {$vb_x + 1.5}] 67.5
rect metal6 [expr {$vb_x - 1.9}] 60 [expr {$vb_x + 1.9}] 67.9
pin vb 3 [expr {$vb_x - 1.0}] 75 [expr {$vb_x}] 80
rect metal6 127 20 137 40

# Bypass switch between its DC blocks C_S1 and C_S2
puts "lna_core: bypass switch"
tie_ring 133 200 197 260
set switch_x [expr {$centre_x - 9.28}]
place m_sw M_SW $switch_x 222
set ng [size_of m_sw ng]
set top [expr {222 + floor(double([size_of m_sw w]) / $ng * 200 + 1e-6) / 200.0}]
lassign [finger_strips $switch_x 222 $top $ng 0.83 [expr {$switch_x + $ng * 0.83 - 0.3}]] bar upper

# M_SW_B is the first 11 fingers, M_SW_A the last 3, under one drain and
# one source bar
lassign [split_gates m_sw $switch_x 222 11] gate_b gate
# the gate street runs above the switch's upper bar
set street [expr {[lindex $upper 3] + 1.1}]

# drain: C_S1 bottom plate to the bar, source: C_S2 top plate to the upper bar
set block [size_of c_s1 w]
rect metal5 [expr {70 + $block - 1}] 218 150 222
stack 1 5 147 218 150 222
rect metal1 147 [lindex $bar 1] [lindex $bar 0] [lindex $bar 3]
rect metal6 179.6 221.6 203 227.4
stack 1 6 180 222 183 227
rect metal2 [lindex $upper 2] [lindex $upper 1] 183.1 [lindex $upper 3]
rect metal2 180 222 183.1 [lindex $upper 3]

# probe pins on the bars between the blocks and the switch, clear of the stacks
pin switch_drain 1 151 [lindex $bar 1] 153 [lindex $bar 3]
pin switch_source 2 175 [lindex $upper 1] 178 [lindex $upper 3]

# tie strip under the switch, which is over 20 um from the ring (LU.b)
rect psd 152 216.5 178 217.3
rect psc 152.2 216.72 177.8 217.08
rect metal1 152.1 216.6 177.9 217.2
rect metal1 165 200.5 166 217.2

# bias_mid: C_MID top plate, R_DIV, R_BIAS_D, R_BIAS_S. Route it below
# C_S1, since under the switch drain's bottom plate it adds 5 fF there.
rect metal6 60 203.1 64 206.9
stack 3 6 63.5 203.5 66.5 206.5
rect metal3 63.5 189.5 65.5 206
rect metal3 63.5 189.5 137.5 190.5
rect metal3 135.5 189.5 137.5 206
rect metal3 135.5 204 182.5 206
foreach {name cell x} {R_BIAS_D r_bias_d 150 R_BIAS_S r_bias_s 181} {
    place $cell $name $x 208
    lassign [res_pins $cell $x 208] centre bottom top
    rect metal1 [expr {$centre - 0.25}] 204 [expr {$centre + 0.25}] $bottom
    stack 1 3 [expr {$centre - 1.0}] 204 [expr {$centre + 1.0}] 206
    rect metal1 [expr {$centre - 0.25}] $top [expr {$centre + 0.25}] 222
}
place r_div_top R_DIV_TOP 137 209
place r_div_bot R_DIV_BOT 140 209
lassign [res_pins r_div_top 137 209] centre bottom top
rect metal1 137 204 140.5 [expr {$bottom + 0.13}]
stack 1 3 137 204 139.5 206
rect metal1 137 $top 137.5 250
pin v12 1 136.5 246 138 250
lassign [res_pins r_div_bot 140 209] centre bottom top
rect metal1 140 $top 140.5 259.5

# gate: M_SW gate bar, R_G, M_CLAMP lower bar
lassign $gate gate_x1 gate_y1 gate_x2 gate_y2
rect metal1 165.6 $gate_y1 166.6 [expr {$street + 1}]
rect metal1 160 $street 189 [expr {$street + 1}]
place r_g R_G 160 [expr {$street + 2}]
lassign [res_pins r_g 160 [expr {$street + 2}]] centre bottom top
rect metal1 160 $street 160.5 $bottom
stack 1 4 159.5 $top 162 [expr {$top + 2}]
rect metal4 159.5 185 161.5 [expr {$top + 2}]
rect via3 159.5 185 161.5 187

place m_clamp M_CLAMP 187 [expr {$street + 3.5}]
lassign [mos_wiring m_clamp 187 [expr {$street + 3.5}]] bar upper gate
rect metal1 188 $street 189 [lindex $bar 3]
rect metal2 [lindex $upper 2] [lindex $upper 1] 196.8 [lindex $upper 3]
rect via1 196.4 [expr {[lindex $upper 1] + 0.1}] 196.8 [expr {[lindex $upper 3] - 0.1}]
pin gain_en 1 {*}$gate

# M_SW_B gate: its own street to R_G_B and M_CLAMP_B, left of R_G
lassign $gate_b gate_x1 gate_y1 gate_x2 gate_y2
rect metal1 157 $gate_y1 158 [expr {$street + 1}]
rect metal1 145 $street 158 [expr {$street + 1}]
place r_g R_G_B 145 [expr {$street + 2}]
lassign [res_pins r_g 145 [expr {$street + 2}]] centre bottom top
rect metal1 145 $street 145.5 $bottom
rect metal1 145 $top 145.5 [expr {$top + 1}]
rect via1 145.05 [expr {$top + 0.3}] 145.45 [expr {$top + 0.9}]
rect metal2 145 [expr {$top + 0.2}] 146 264
pin switch_b_en 2 145 262 146 264

place m_clamp_b M_CLAMP_B 148 [expr {$street + 4.5}]
lassign [mos_wiring m_clamp_b 148 [expr {$street + 4.5}]] bar upper gate
rect metal1 150 $street 151 [lindex $bar 3]
rect metal2 149 [lindex $upper 1] 150 259.9
rect via1 149.3 259.4 149.7 259.8
rect metal1 [lindex $gate 2] [lindex $gate 1] 156.5 [lindex $gate 3]
rect via1 155.7 [expr {[lindex $gate 1] + 0.1}] 156.3 [expr {[lindex $gate 3] - 0.1}]
rect metal2 155.5 [lindex $gate 1] 156.5 264
pin switch_b_en_b 2 155.5 262 156.5 264

# ring to the spine
stack 1 4 133 200 135 202
rect metal4 133 130.5 135 202

# Cascode base network: R_B2T, R_B2B, C_B2B, C_B2 on cb2, R_BLEED on mid
puts "lna_core: cascode bias and output"
place r_bleed R_BLEED 216.5 136
lassign [res_pins r_bleed 216.5 136] centre bottom top
rect metal1 216.5 $top 217.5 [expr {$row_q1 + 5.0}]
rect metal1 216.5 131 217.5 $bottom
stack 1 4 216 131 218 133

# Output clamp M_CC right of the rows: lower bar to coll, upper bar to vss
place m_cc M_CC 214 172
lassign [mos_wiring m_cc 214 172] bar upper gate
rect metal1 $q2_first [expr {$row_q2 + 4.2}] 216 [expr {$row_q2 + 5.0}]
rect metal1 214 [expr {$row_q2 + 4.2}] 216 [lindex $bar 3]
pin coll 1 222 [lindex $bar 1] 226 [lindex $bar 3]
rect metal1 209.5 [lindex $gate 1] [lindex $gate 0] [lindex $gate 3]
stack 1 3 209.5 191.2 212 193.4
rect metal3 209.5 185 212 193.4
rect metal2 [lindex $upper 2] [lindex $upper 1] 233.5 [lindex $upper 3]
stack 1 4 231.5 192.4 233.5 194
rect metal4 231.5 130.5 233.5 194
rect psd 232.3 172 233.1 191
rect psc 232.52 172.2 232.88 190.8
rect metal1 232.4 172.1 233 192.5

# C_out beside M_CC, rf_out on Metal5 then TopMetal2 to the right edge
place c_out C_out 237 174
rect metal1 [lindex $bar 2] [lindex $bar 1] 237 [lindex $bar 3]
stack 1 6 236 168.5 239.5 171
rect metal6 235.6 168.1 241 175
rect metal5 248 178 327 182
stack 5 7 325 177 329 183
rect metal7 325 177 330 183
rect metal7 330 177 386 183
pin rf_out 7 383 177 386 183

# Shunt feedback: R_F at the left end of the collector bar, C_F left of
# the base riser, fb_mid between them on TopMetal2 below C_in
place r_f R_F 127.5 169.5
lassign [res_pins r_f 127.5 169.5] centre bottom top
rect metal1 127.5 [expr {$row_q2 + 4.2}] $q2_first [expr {$row_q2 + 5.0}]
rect metal1 [expr {$centre - 0.4}] [expr {$row_q2 + 4.2}] [expr {$centre + 0.4}] $bottom
stack 1 7 127 [expr {$top - 1.0}] 129 [expr {$top + 1.0}]
rect metal7 127 161.5 129 [expr {$top + 1.0}]
rect metal7 91.5 161.5 129 163.5
place c_f C_F 88.3 157.5
stack 6 7 91.5 161.5 94.5 163.5
rect metal5 95 160.5 106 162

# R_O from coll to vcc_lna, its upper end kept at y 168.2 below the C_out tap
place r_o R_O 244 153.9
lassign [res_pins r_o 244 153.9] centre bottom top
rect metal1 244 [expr {$top - 0.15}] 246 169
rect metal1 239 168 246 169
rect metal1 244 150 245 $bottom
stack 1 3 243.5 150 245.5 152
rect metal3 243.5 150 264.6 152
stack 3 7 262.1 149.5 264.6 152.5

# cb2 on TopMetal1 from the Q2 bases to C_B2B, R_B2B, R_B2T and C_B2
stack 1 6 218.5 157 221.5 160
rect metal6 217.6 155.2 309 160.4
rect metal6 303 155.2 309 203
place c_b2b C_B2B 275 140
rect metal5 285 131 289 140
stack 4 5 285 131 289 133.5

place r_b2b R_B2B 268 140
lassign [res_pins r_b2b 268 140] centre bottom top
rect metal1 268 $top 269 157
stack 1 6 267 155.6 270 158.6
rect metal1 268 131 269 $bottom
stack 1 4 267.5 131 269.5 133.5

place r_b2t R_B2T 271 143
lassign [res_pins r_b2t 271 143] centre bottom top
rect metal1 271 $top 272 156.6
rect metal1 269 155.6 272 156.6
rect metal1 271 136 272 $bottom
stack 1 3 270.5 136 272.5 138
rect metal3 262.1 136 272.5 138

# vcc_lna: TopMetal2 trunk from the decoupling block to C_B2 and R_O
puts "lna_core: supplies"
rect metal7 260 95 265 209
stack 3 7 262.1 134.5 264.6 137.5
stack 6 7 262.1 100 264.6 104
rect metal6 255 99.6 270 104.4
stack 5 7 262.1 205 264.6 208
rect metal5 262 205 270 208
pin vcc_lna 7 260 110 265 115

# decoupling block C_VCC_1..4: top plates joined on TopMetal1, bottom on Metal5
rect metal6 255 20 271 40
rect metal6 220 61 240 73
rect metal6 290 61 310 73
rect metal5 258 10 274 50
rect metal5 220 58 240 76
rect metal5 290 58 310 76
rect metal5 258 90 274 94

# row 0 bottom plates (C_VB_1, C_VB_2, C_VCC_1) on vss
rect metal5 125 10 141 50
rect metal5 191 10 207 50

# C_VCC_3 bottom plate up to the spine
rect metal5 236 126 240 134
stack 4 5 236 131 240 133.5

# sw_out: C_S2 bottom plate to the top edge
rect metal5 225 [expr {202 + [size_of c_s2 w] - 1}] 235 264
pin sw_out 5 225 262 235 264

# Attenuator legs in a column outside each port: C_P from the port line
# down to the leg's drain, C_Q under the leg to vss, M_P in a tie ring
# between them. Bottom plates face the legs, so the ports see only the top
# plates of C_P.
puts "lna_core: attenuator legs"
proc leg {side x_cap x_mos mos name_suffix} {
    set sign [expr {$side eq "left" ? -1 : 1}]
    place c_leg C_P$name_suffix $x_cap 140
    place c_leg C_Q$name_suffix $x_cap 60

    # M_P and its gate resistor in a tie ring
    tie_ring [expr {$x_mos - 5}] 99 [expr {$x_mos + 12}] 129
    place $mos M_P$name_suffix $x_mos 110
    lassign [mos_wiring $mos $x_mos 110] bar upper gate
    rect metal1 [expr {$x_mos + 7}] 128.3 [expr {$x_mos + 9}] 132
    stack 1 4 [expr {$x_mos + 7}] 130.5 [expr {$x_mos + 9}] 133

    # drain: upper bar up to the bottom plate of C_P
    set x1 [lindex $upper 0]
    rect metal2 $x1 [lindex $upper 1] [expr {$x1 + 1.6}] 126
    stack 2 5 $x1 124 [expr {$x1 + 1.6}] 126
    rect metal5 [expr {$x1 - 0.1}] 123.9 [expr {$x1 + 1.7}] 141

    # source: lower bar down to the top plate of C_Q
    rect metal1 $x_mos 103.4 [expr {$x_mos + 2.8}] [lindex $bar 3]
    stack 1 6 $x_mos 103.5 [expr {$x_mos + 2.8}] 106
    rect metal6 [expr {$x_mos - 0.4}] 96 [expr {$x_mos + 3.2}] 106.4

    # gate resistor, fed by atten_en on metal2 from the bottom edge
    set rx [expr {$x_mos + 6}]
    place r_g R_PG$name_suffix $rx 112
    lassign [res_pins r_g $rx 112] centre bottom top
    rect metal1 [lindex $gate 2] [lindex $gate 1] [expr {$rx + 0.5}] [lindex $gate 3]
    rect metal1 $rx $top [expr {$rx + 0.5}] [lindex $gate 3]
    rect metal1 $rx 101 [expr {$rx + 0.5}] $bottom
    rect metal1 [expr {$rx - 0.25}] 101 [expr {$rx + 0.75}] 102
    rect via1 [expr {$rx - 0.05}] 101.2 [expr {$rx + 0.55}] 101.8
    rect metal2 [expr {$rx - 0.25}] 1 [expr {$rx + 0.75}] 102

    # C_Q bottom plate to the spine
    set sx [expr {$side eq "left" ? $x_cap + 31 : $x_cap}]
    rect metal5 $sx 96 [expr {$sx + 3.5}] 133.5
    stack 4 5 $sx 130.5 [expr {$sx + 3.5}] 133.5
}

# left leg at rf_in, 30 um
leg left -45 -24 m_leg_in 1
rect metal6 -30 176 -20 193.5

# right leg at rf_out, 50 um
leg right 342 350 m_leg_out 2
rect metal6 354.6 171 365.4 181.4
stack 6 7 355 178 365 181

# atten_en along the bottom edge
rect metal2 -52 1 386 2.5
pin atten_en 2 -52 1 -49 2.5

# Bias resistors of the legs: bias_mid at one end, the leg's node at the
# other. bias_mid comes from the switch's divider on metal3, down the left
# edge and along the bottom to the right edge.
rect metal3 -48 189.5 65.5 190.5
rect metal3 -48 5 -47 190.5
rect metal3 -48 5 383.5 6
rect metal3 382.5 5 383.5 125
foreach {x_top x_bottom riser} {-44 -38 -47.5 378 372 383} {
    # R_PB: bias_mid at the bottom, the drain node at the top
    place r_leg_bias R_PB_$x_top $x_top 104
    lassign [res_pins r_leg_bias $x_top 104] centre bottom top
    rect metal1 [expr {min($x_top, $riser)}] [expr {$bottom - 0.15}] [expr {max($x_top + 0.5, $riser)}] [expr {$bottom + 0.15}]
    stack 1 3 [expr {$riser - 0.5}] [expr {$bottom - 0.5}] [expr {$riser + 0.5}] [expr {$bottom + 0.5}]
    rect metal1 $x_top $top [expr {$x_top + 0.5}] 128
    stack 1 5 [expr {$x_top - 0.5}] 127 [expr {$x_top + 1}] 129.5
    rect metal5 [expr {$x_top - 0.6}] 127 [expr {$x_top + 1.1}] 141

    # R_QB: bias_mid at the top, the source node at the bottom
    place r_leg_bias R_QB_$x_bottom $x_bottom 104
    lassign [res_pins r_leg_bias $x_bottom 104] centre bottom top
    rect metal1 $x_bottom [expr {$top - 0.3}] [expr {$x_bottom + 0.5}] [expr {$top + 0.3}]
    rect via1 [expr {$x_bottom + 0.05}] [expr {$top - 0.2}] [expr {$x_bottom + 0.45}] [expr {$top + 0.2}]
    rect metal2 [expr {min($x_bottom, $riser)}] [expr {$top - 0.25}] [expr {max($x_bottom + 0.5, $riser)}] [expr {$top + 0.25}]
    stack 2 3 [expr {$riser - 0.5}] [expr {$top - 0.5}] [expr {$riser + 0.5}] [expr {$top + 0.5}]
    rect metal1 $x_bottom 99 [expr {$x_bottom + 0.5}] $bottom
    stack 1 6 [expr {$x_bottom - 0.5}] 98.5 [expr {$x_bottom + 1}] 101
    rect metal6 [expr {$x_bottom - 0.9}] 96 [expr {$x_bottom + 1.4}] 101.4
}

# Write the GDS
select top cell
puts "lna_core: writing $build/lna_core.gds"
gds write $build/lna_core.gds

# Write the LEF: ports on their metal, the rest under obstruction
lef write $build/lna_core.lef -hide
quit -noprompt
