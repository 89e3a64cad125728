# Mode driver layout

# Device sizes, one cell each
set size(m_header) {pmosHV w=1314u l=0.4u ng=36}
set size(m_p1)     {pmosHV w=16u l=0.4u ng=4}
set size(m_n1)     {nmosHV w=8u l=0.45u ng=2}
set size(m_p2)     {pmosHV w=24u l=0.4u ng=4}
set size(m_n2)     {nmosHV w=12u l=0.45u ng=2}
set size(m_reset)  {nmosHV w=4u l=0.45u ng=1}
set size(m_p3)     {pmosHV w=2u l=0.4u ng=1}
set size(m_n3)     {nmosHV w=1u l=0.45u ng=1}
set size(m_p4a)    {pmosHV w=16u l=0.4u ng=2}
set size(m_p4b)    {pmosHV w=16u l=0.4u ng=2}
set size(m_n4a)    {nmosHV w=4u l=0.45u ng=1}
set size(m_n4b)    {nmosHV w=8u l=0.45u ng=2}
set size(m_p5)     {pmosHV w=4u l=0.4u ng=1}
set size(m_n5)     {nmosHV w=2u l=0.45u ng=1}
set size(m_p6a)    {pmosHV w=16u l=0.4u ng=2}
set size(m_p6b)    {pmosHV w=16u l=0.4u ng=2}
set size(m_n6a)    {nmosHV w=4u l=0.45u ng=1}
set size(m_n6b)    {nmosHV w=4u l=0.45u ng=1}
set size(m_p7a)    {pmosHV w=32u l=0.4u ng=4}
set size(m_p7b)    {pmosHV w=32u l=0.4u ng=4}
set size(m_n7a)    {nmosHV w=8u l=0.45u ng=2}
set size(m_n7b)    {nmosHV w=8u l=0.45u ng=2}
set size(m_p8)     {pmosHV w=6u l=0.4u ng=2}
set size(m_n8)     {nmosHV w=3u l=0.45u ng=1}
set size(r_header) {rhigh w=0.5u l=37u b=0}
set size(r_delay)  {rhigh w=0.5u l=90u b=0}
set size(c_header) {cmim w=25u l=25u}
set size(c_delay)  {cmim w=36.5u l=36.5u}

set build build/layout

# Device cells and drawing helpers
source layout/drawing.tcl
build_devices mode_driver $build/driver_devices.gds

# Wiring of a multi-finger hv MOS PCell placed at x0 y0, as in lna_core.
# Even source/drain strips drop to a metal1 bar below, odd strips rise
# through via1 to a metal2 bar above the gate, which runs on to the
# column's output riser at x_out. The gate strap runs left to a via stack
# at x0 - 1.7 for the column's metal3 gate riser. Returns the lower bar,
# the upper bar and the top of the fingers.
proc mos_wiring {name x0 y0 x_out} {
    set ng [size_of $name ng]
    set pitch [expr {[size_of $name l] + 0.38}]
    set finger [expr {double([size_of $name w]) / $ng}]
    set top [expr {$y0 + floor($finger * 200 + 1e-6) / 200.0}]

    lassign [finger_strips $x0 $y0 $top $ng $pitch $x_out] bar upper

    # gate strap, out to the left
    set gate_right [expr {$x0 + 0.34 + [size_of $name l] + ($ng - 1) * $pitch}]
    rect poly [expr {$x0 + 0.24}] [expr {$top + 0.1}] [expr {$gate_right + 0.1}] [expr {$top + 0.5}]
    rect pc [expr {$x0 + 0.34}] [expr {$top + 0.19}] $gate_right [expr {$top + 0.49}]
    rect metal1 [expr {$x0 - 1.7}] [expr {$top + 0.19}] $gate_right [expr {$top + 0.9}]
    stack 1 3 [expr {$x0 - 1.7}] [expr {$top + 0.1}] [expr {$x0 - 0.9}] [expr {$top + 0.7}]
    return [list $bar $upper $top]
}

# Resistor pins: the PCells put both contacts 0.28 um outside the body.
# A resistor turned by 90 (clockwise) runs to the right of its origin.
proc res_pins {name x y {turn 0}} {
    set l [size_of $name l]
    if {$turn == 90} {
        set centre [expr {$y - [size_of $name w] / 2.0}]
        return [list $centre [expr {$x - 0.28}] [expr {$x + $l + 0.28}]]
    }
    set centre [expr {$x + [size_of $name w] / 2.0}]
    return [list $centre [expr {$y - 0.28}] [expr {$y + $l + 0.28}]]
}

# Floor plan, in um from the lower left corner: the mode and range gates
# in two rows between C_HEADER and C_DELAY, R_DELAY turned along the
# bottom edge, the header standing in a column right of C_DELAY on its
# vcc_lna bar, and the vdd rail and bar along the whole top edge, from y 44
# to 48.9. The header's fingers end 1.2 um under the vdd bar.
set row_n 11
set row_p 31
set header_x 161
set header_top 42.8
set header_y [expr {round(($header_top - double([size_of m_header w]) / [size_of m_header ng]) * 200) / 200.0}]

# Rails of the gate rows: vss with a substrate tie strip, vdd with an
# nwell tie strip
puts "mode_driver: rails"
set logic_x 38
rect metal1 33 4.9 157.6 9.9
rect psd 34 5.0 114 5.8
rect psc 34.22 5.22 113.78 5.58

# Gate columns, from the left: bypass to gain_en, gain_en to gain_en_b,
# M_RESET, enable_delay to enable_delay_b, the NOR to bias_en, atten to
# atten_b, the NOR to atten_en, the NOR to switch_b_en, and switch_b_en to
# switch_b_en_b. Each column has a metal3 gate riser on its left and a
# metal2 output riser on its right. The PMOS on the vdd side of a NOR
# stands in the left column of its pair.
puts "mode_driver: gates"
proc column {x0 nmos pmos} {
    set right $x0
    foreach name [list $nmos $pmos] {
        if {$name eq ""} continue
        set pitch [expr {[size_of $name l] + 0.38}]
        set right [expr {max($right, $x0 + [size_of $name ng] * $pitch + 0.3)}]
    }
    return $right
}

set columns {
    1 m_n1 M_N1 m_p1 M_P1
    2 m_n2 M_N2 m_p2 M_P2
    3 m_reset M_RESET {} {}
    4 m_n3 M_N3 m_p3 M_P3
    5 m_n4b M_N4B m_p4a M_P4A
    6 m_n4a M_N4A m_p4b M_P4B
    7 m_n5 M_N5 m_p5 M_P5
    8 m_n6a M_N6A m_p6a M_P6A
    9 m_n6b M_N6B m_p6b M_P6B
    10 m_n7a M_N7A m_p7a M_P7A
    11 m_n7b M_N7B m_p7b M_P7B
    12 m_n8 M_N8 m_p8 M_P8
}
set x $logic_x
foreach {index nmos n_name pmos p_name} $columns {
    set right [column $x $nmos $pmos]
    set x0($index) $x
    set column_end($index) $right
    set out($index) [expr {$right + 0.5}]
    set gate($index) [expr {$x - 1.6}]
    place $nmos $n_name $x $row_n
    lassign [mos_wiring $nmos $x $row_n [expr {$right + 1.1}]] bar upper top
    set n_top($index) $top
    if {$pmos ne ""} {
        place $pmos $p_name $x $row_p
        lassign [mos_wiring $pmos $x $row_p [expr {$right + 1.1}]] bar upper top
        set p_top($index) $top
    }
    set x [expr {$right + 4.3}]
}

# vdd rail and its nwell. Past M_P4A the rail runs on as a lower strip
# under the lower bars of M_P4B, M_P6B and M_P7B, which are the middle
# nodes of their NORs, and widens to meet the other PMOS.
set rail_end $column_end(5)
rect metal1 33 26.4 $rail_end 29.9
rect metal1 $rail_end 26.4 $column_end(12) 28.5
foreach index {7 8 10 12} {
    rect metal1 $x0($index) 26.4 $column_end($index) 29.9
}
rect nsd 34 26.6 $column_end(12) 27.4
rect nsc 34.22 26.82 [expr {$column_end(12) - 0.22}] 27.18
rect nwell 33.5 25.6 [expr {$out(12) + 2}] 40

# gate risers
foreach index {1 2 4 5 6 7 8 9 10 11 12} {
    rect metal3 $gate($index) [expr {$n_top($index) + 0.1}] \
        [expr {$gate($index) + 0.6}] [expr {$p_top($index) + 0.7}]
}
rect metal3 $gate(3) [expr {$n_top(3) + 0.1}] [expr {$gate(3) + 0.6}] 23.2

# output risers
foreach index {1 2 4 6 7 9 11 12} {
    rect metal2 $out($index) [expr {$n_top($index) + 1.2}] \
        [expr {$out($index) + 0.6}] [expr {$p_top($index) + 2.0}]
}

# gain_en: down to R_DELAY, across to the second column
rect metal2 $out(1) 2.2 [expr {$out(1) + 0.6}] [expr {$n_top(1) + 1.2}]
rect metal2 $out(1) 20.0 [expr {$gate(2) + 0.6}] 20.6
stack 2 3 $gate(2) 20.0 [expr {$gate(2) + 0.6}] 20.6
pin gain_en 2 $out(1) 30 [expr {$out(1) + 0.6}] 32

# gain_en_b on metal4: R_HEADER, M_RESET, M_P4A and M_N4B
rect metal4 0.5 22.6 [expr {$gate(5) + 0.6}] 23.2
stack 2 4 $out(2) 22.6 [expr {$out(2) + 0.6}] 23.2
foreach index {3 5} {
    rect via3 $gate($index) 22.6 [expr {$gate($index) + 0.6}] 23.2
}
pin gain_en_b 2 $out(2) 30 [expr {$out(2) + 0.6}] 32

# enable_delay on metal4: M_RESET drain, third inverter, R_DELAY, C_DELAY
rect metal2 $out(3) [expr {$n_top(3) + 1.2}] [expr {$out(3) + 0.6}] 21.6
stack 2 4 $out(3) 21.0 [expr {$out(3) + 0.6}] 21.6
rect metal4 $out(3) 21.0 116.5 21.6
rect via3 $gate(4) 21.0 [expr {$gate(4) + 0.6}] 21.6

# enable_delay_b to the NOR
rect metal2 $out(4) 20.0 [expr {$gate(6) + 0.6}] 20.6
stack 2 3 $gate(6) 20.0 [expr {$gate(6) + 0.6}] 20.6

# Wiring of a NOR in a pair of columns: the drain of the vdd-side
# PMOS drops to the lower bar of the other, and the NMOS drains join at
# the output riser on the right
proc nor_wiring {first second} {
    global x0 column_end out n_top p_top
    set mid_x [expr {$column_end($first) + 0.6}]
    rect metal2 [expr {$x0($first) + 0.6}] [expr {$p_top($first) + 1.2}] [expr {$mid_x + 0.6}] [expr {$p_top($first) + 2.0}]
    rect metal2 $mid_x 29.1 [expr {$mid_x + 0.6}] [expr {$p_top($first) + 2.0}]
    rect metal1 [expr {$mid_x - 0.1}] 29.1 $x0($second) 29.9
    rect via1 $mid_x 29.2 [expr {$mid_x + 0.6}] 29.8
    rect metal2 [expr {$x0($first) + 0.6}] [expr {$n_top($first) + 1.2}] [expr {$out($second) + 0.6}] [expr {$n_top($first) + 2.0}]
}

# nor_mid and bias_en
nor_wiring 5 6
pin bias_en 2 $out(6) 30 [expr {$out(6) + 0.6}] 32
pin bypass 3 $gate(1) 30 [expr {$gate(1) + 0.6}] 32

# atten_b to the NOR of atten_en, atten_en out
puts "mode_driver: range decode"
rect metal2 $out(7) 20.0 [expr {$gate(9) + 0.6}] 20.6
stack 2 3 $gate(9) 20.0 [expr {$gate(9) + 0.6}] 20.6
nor_wiring 8 9
pin atten_en 2 $out(9) 30 [expr {$out(9) + 0.6}] 32

# switch_b_en out and on to its inverter
nor_wiring 10 11
rect metal2 $out(11) 20.0 [expr {$gate(12) + 0.6}] 20.6
stack 2 3 $gate(12) 20.0 [expr {$gate(12) + 0.6}] 20.6
pin switch_b_en 2 $out(11) 30 [expr {$out(11) + 0.6}] 32
pin switch_b_en_b 2 $out(12) 30 [expr {$out(12) + 0.6}] 32

# gain_en on metal4 to the vdd sides of both NORs
stack 2 4 $out(1) 25.2 [expr {$out(1) + 0.6}] 25.8
rect metal4 $out(1) 25.2 [expr {$gate(10) + 0.6}] 25.8
foreach index {8 10} {
    rect via3 $gate($index) 25.2 [expr {$gate($index) + 0.6}] 25.8
}

# atten on metal4 from its inverter to the NOR of switch_b_en
rect metal4 $gate(7) 24.0 [expr {$gate(11) + 0.6}] 24.6
foreach index {7 11} {
    rect via3 $gate($index) 24.0 [expr {$gate($index) + 0.6}] 24.6
}
pin atten 3 $gate(7) 30 [expr {$gate(7) + 0.6}] 32

# R_DELAY turned along the bottom: gain_en at its left end, enable_delay
# at its right end under the NOR of switch_b_en
puts "mode_driver: delay and header RC"
place r_delay R_DELAY 4 1.5 90
lassign [res_pins r_delay 4 1.5 90] centre left right
stack 1 3 [expr {$left - 0.15}] [expr {$centre - 0.2}] [expr {$left + 0.15}] [expr {$centre + 0.2}]
rect metal3 [expr {$left - 0.25}] [expr {$centre - 0.3}] [expr {$left + 0.35}] 2.8
rect metal3 [expr {$left - 0.25}] 2.2 [expr {$out(1) + 0.6}] 2.8
rect via2 $out(1) 2.2 [expr {$out(1) + 0.6}] 2.8
stack 1 4 [expr {$right - 0.15}] [expr {$centre - 0.2}] [expr {$right + 0.15}] [expr {$centre + 0.2}]
rect metal4 [expr {$right - 0.4}] [expr {$centre - 0.3}] [expr {$right + 0.4}] 21.6

# C_DELAY: top plate to enable_delay through a TopMetal1 tab on its left,
# bottom plate to the vss rail on its right
set cap_x 118
place c_delay C_DELAY $cap_x 5
stack 4 6 114.5 20.5 116.5 22.5
rect metal6 114.1 20.1 [expr {$cap_x + 1}] 22.9
set plate_right [expr {$cap_x + [size_of c_delay w] + 0.6}]
rect metal5 [expr {$plate_right - 1}] 5.5 157.6 9.5
stack 1 5 155.6 5.5 157.5 9.5
pin vss 1 150 4.9 154 9.9

# R_HEADER up the left edge: gain_en_b at its foot, header_gate at its head
place r_header R_HEADER 1 3.5
lassign [res_pins r_header 1 3.5] centre bottom top
stack 1 4 [expr {$centre - 0.2}] [expr {$bottom - 0.15}] [expr {$centre + 0.2}] [expr {$bottom + 0.15}]
rect metal4 0.5 [expr {$bottom - 0.25}] 1.5 23.2
rect metal1 [expr {$centre - 0.2}] [expr {$top - 0.2}] 3.5 [expr {$top + 0.2}]
rect via1 2.6 [expr {$top - 0.15}] 3.4 [expr {$top + 0.15}]

# header_gate riser on metal2 at the left edge, from R_HEADER up to the
# height of the header's gate strap and along under the vdd rail and bar
# to the strap, with C_HEADER's bottom plate on a Metal5 tab
rect metal2 2.5 30 3.5 [expr {$header_top + 0.9}]
rect metal2 2.5 [expr {$header_top + 0.19}] [expr {$header_x - 0.8}] [expr {$header_top + 0.9}]
place c_header C_HEADER 6 12
rect metal5 2.4 30 6 33
stack 2 5 2.5 30 3.5 33

# C_HEADER top plate up to the vdd rail
rect metal6 10 36 27 46

# vdd riser of the gate rows
rect metal1 33 26.4 35 48.9

# Header: 36 fingers of 36.5 um in one column. Drain strips drop to the
# vcc_lna bar below, source strips rise past the gate strap to the vdd bar.
# Every strip carries Metal2, Metal3 and Metal4 straps 0.5 um wide with
# their vias over its whole length, which brings its resistance to about
# 0.12 of the Metal1 alone, so that the strips add about 0.6 mV (by hand)
# to the drop at 8.3 mA. A scratch extraction with wire resistance put
# the whole wiring at 3.0 mV at ss_hot (2.4 mV for the earlier row of 120
# fingers of 10 um). The coupling that the straps add sits between two
# supplies and does not matter.
puts "mode_driver: header"
place m_header M_HEADER $header_x $header_y
set ng [size_of m_header ng]
set pitch [expr {[size_of m_header l] + 0.38}]
set right [expr {$header_x + $ng * $pitch + 0.3}]
for {set k 0} {$k <= $ng} {incr k} {
    set cx [expr {$header_x + 0.15 + $k * $pitch}]
    if {$k % 2 == 0} {
        set y1 [expr {$header_y - 1.6}]
        set y2 [expr {$header_top - 0.1}]
    } else {
        set y1 [expr {$header_y + 0.1}]
        set y2 [expr {$header_top + 1.7}]
    }
    rect metal1 [expr {$cx - 0.13}] [expr {max($y1, $header_y + 0.1)}] [expr {$cx + 0.13}] [expr {min($y2, $header_top - 0.1)}]
    rect metal1 [expr {$cx - 0.08}] $y1 [expr {$cx + 0.08}] [expr {min($y2, $header_top - 0.1)}]
    foreach level {1 2 3} {
        rect via$level [expr {$cx - 0.1}] [expr {$header_y + 0.15}] [expr {$cx + 0.1}] [expr {$header_top - 0.15}]
        rect [metal [expr {$level + 1}]] [expr {$cx - 0.25}] $y1 [expr {$cx + 0.25}] $y2
    }
}

# vdd bar over the header with its nwell tie under it, TopMetal1 on top.
# Its Metal1 and Metal2 run on along the top edge as the vdd rail of
# C_HEADER's top plate and the gate rows' vdd riser, which carry no DC
# current; the port covers the header's bar only, so that the supply
# enters where the header draws it.
set bar_left [expr {$header_x - 2.8}]
set bar_right [expr {$right + 1.8}]
rect metal1 6 44 $bar_right 48.9
rect metal2 6 44 $bar_right 48.9
stack 2 6 11 44.5 26 45.5
stack 1 6 [expr {$bar_left + 0.5}] 44.5 [expr {$bar_right - 0.5}] 48.4
rect nsd [expr {$header_x + 0.5}] 44.4 [expr {$right - 0.5}] 45.2
rect nsc [expr {$header_x + 0.72}] 44.62 [expr {$right - 0.72}] 44.98
rect nwell $bar_left [expr {$header_y - 0.7}] [expr {$right + 2.8}] 46.2
pin vdd 6 [expr {$bar_left + 0.5}] 44.5 [expr {$bar_right - 0.5}] 48.4

# nwell ties down both sides of the header, which keep every part of its
# diffusion within 20 um of a tie (LU.a): the right one rises on Metal1
# into the vdd bar, the left one on Metal3 over the gate strap and the
# header_gate riser
foreach x [list [expr {$header_x - 1.8}] [expr {$right + 1}]] {
    rect nsd $x $header_y [expr {$x + 0.8}] [expr {$header_top - 0.5}]
    rect nsc [expr {$x + 0.22}] [expr {$header_y + 0.22}] [expr {$x + 0.58}] [expr {$header_top - 0.72}]
}
rect metal1 [expr {$right + 1}] $header_y $bar_right 48.9
rect metal1 [expr {$header_x - 1.8}] $header_y [expr {$header_x - 1}] [expr {$header_top - 0.3}]
stack 1 3 [expr {$header_x - 1.7}] [expr {$header_top - 1.3}] [expr {$header_x - 1.1}] [expr {$header_top - 0.4}]
rect metal3 [expr {$header_x - 1.8}] [expr {$header_top - 1.4}] [expr {$header_x - 1}] 44.5

# vcc_lna bar below the header, TopMetal1 on top; it reaches 0.1 um past
# the outer straps
set drain_y [expr {$header_y - 6}]
foreach level {1 2 3 4} {
    rect [metal $level] [expr {$header_x - 0.1}] $drain_y [expr {$right + 0.1}] [expr {$header_y - 1.1}]
}
stack 1 6 [expr {$header_x + 0.5}] [expr {$drain_y + 0.5}] [expr {$right - 0.5}] [expr {$header_y - 1.6}]
pin vcc_lna 6 [expr {$header_x + 0.5}] [expr {$drain_y + 0.5}] [expr {$right - 0.5}] [expr {$header_y - 1.6}]

# gate strap, out to the header_gate riser on the left
set gate_right [expr {$header_x + 0.34 + [size_of m_header l] + ($ng - 1) * $pitch}]
rect poly [expr {$header_x + 0.24}] [expr {$header_top + 0.1}] [expr {$gate_right + 0.1}] [expr {$header_top + 0.5}]
rect pc [expr {$header_x + 0.34}] [expr {$header_top + 0.19}] $gate_right [expr {$header_top + 0.49}]
rect metal1 [expr {$header_x - 1.7}] [expr {$header_top + 0.19}] $gate_right [expr {$header_top + 0.9}]
rect via1 [expr {$header_x - 1.6}] [expr {$header_top + 0.25}] [expr {$header_x - 0.9}] [expr {$header_top + 0.85}]

# Write the GDS
select top cell
puts "mode_driver: writing $build/mode_driver.gds"
gds write $build/mode_driver.gds

# Write the LEF: ports on their metal, the rest under obstruction
lef write $build/mode_driver.lef -hide
quit -noprompt
