set out [lindex $argv end]
set pitch 0.52

# PRIMITIVES

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The kit's generator draws each device size once, in its own cell,
# centred on its origin.
proc device_cell {type w l} {
    set name [string map {. p} "${type}mos_w${w}_l$l"]
    if {[lsearch [cellname list allcells] $name] >= 0} {
        return $name
    }
    set parent [cellname list self]
    load $name
    set parameters [sg13g2::sg13_lv_${type}mos_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters topc [expr {$type eq "p"}]
    dict set parameters botc [expr {$type eq "n"}]
    dict set parameters viasrc 0
    dict set parameters viadrn 0
    dict set parameters doports 0
    sg13g2::sg13_lv_${type}mos_draw $parameters
    save $name
    load $parent
    return $name
}

# CELL FRAME
# Every cell has an NMOS row below a routing channel and a PMOS row above it.
# Gate contacts face outward, so source and drain leave each device inward
# on Metal1 and gates come down on Metal3. Channel tracks are Metal2, one net
# each, 0.52 um apart. The NMOS diffusion tops sit on y = 0.

proc start_cell {name nets} {
    global tracks pins top
    load $name
    set tracks $nets
    array unset pins
    set top [track_y [lindex $nets end]]
    set top [expr {$top + 0.4}]
}

proc track_y {net} {
    global tracks pitch
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {
        error "no track for $net"
    }
    return [expr {0.4 + $pitch * $index}]
}

# Source or drain: Metal1 from the contact strip to the net's track
proc drop {type x net} {
    global pins top
    set y [track_y $net]
    if {$type eq "n"} {
        rect metal1 [expr {$x - 0.13}] -0.15 [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$top + 0.15}]
    }
    square via1 $x $y 0.1
    lappend pins($net) $x
}

# Gate: Metal3 from the gate contact's Metal2 pad to the net's track. A
# shift moves the Metal3 run sideways, past another gate's run below.
proc gate {type x w net {shift 0}} {
    global pins top
    set y [track_y $net]
    if {$type eq "n"} {
        set pad [expr {-$w - 0.22}]
    } else {
        set pad [expr {$top + $w + 0.22}]
    }
    rect metal2 [expr {$x - 0.15}] [expr {$pad - 0.25}] [expr {$x + 0.15}] [expr {$pad + 0.25}]
    square via2 $x $pad 0.1
    set run [expr {$x + $shift}]
    if {$shift != 0} {
        rect metal3 [expr {min($x, $run) - 0.15}] [expr {$pad - 0.1}] [expr {max($x, $run) + 0.15}] [expr {$pad + 0.1}]
    }
    rect metal3 [expr {$run - 0.1}] [expr {min($y, $pad) - 0.15}] [expr {$run + 0.1}] [expr {max($y, $pad) + 0.15}]
    square via2 $run $y 0.1
    lappend pins($net) $run
}

# One transistor: type, centre x, w, l, then left, gate and right nets
proc mos {type x w l left net right {shift 0}} {
    global top
    set cell [device_cell $type $w $l]
    set offset [expr {($w + 0.55) / 2 - 0.18}]
    set y [expr {$type eq "n" ? -$offset : $top + $offset}]
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    set pin [expr {$l / 2 + 0.19}]
    drop $type [expr {$x - $pin}] $left
    drop $type [expr {$x + $pin}] $right
    gate $type $x $w $net $shift
}

# Well taps, each tied to its supply track
proc ntap {x} {
    global top pins
    rect nsubdiff [expr {$x - 0.18}] [expr {$top + 0.1}] [expr {$x + 0.18}] [expr {$top + 0.7}]
    rect nsubdiffcont [expr {$x - 0.08}] [expr {$top + 0.17}] [expr {$x + 0.08}] [expr {$top + 0.63}]
    rect metal1 [expr {$x - 0.13}] [expr {[track_y VDD] - 0.16}] [expr {$x + 0.13}] [expr {$top + 0.68}]
    square via1 $x [track_y VDD] 0.1
    lappend pins(VDD) $x
}

proc ptap {x} {
    global pins
    rect psubdiff [expr {$x - 0.18}] -0.7 [expr {$x + 0.18}] -0.1
    rect psubdiffcont [expr {$x - 0.08}] -0.63 [expr {$x + 0.08}] -0.17
    rect metal1 [expr {$x - 0.13}] -0.68 [expr {$x + 0.13}] [expr {[track_y VSS] + 0.16}]
    square via1 $x [track_y VSS] 0.1
    lappend pins(VSS) $x
}

# Via stack from a Metal2 track up to the given metal
proc stack {x y level} {
    square via2 $x $y 0.1
    for {set metal 3} {$metal <= $level} {incr metal} {
        rect metal$metal [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        if {$metal < $level} {
            square via$metal $x $y 0.1
        }
    }
}

# N-well over the PMOS row, up to the tallest device's gate contact
proc well {x1 x2 tallest} {
    global top
    rect nwell $x1 [expr {$top - 0.31}] $x2 [expr {$top + $tallest + 0.6}]
}

# Tracks span their pins. A port track also reaches the cell's left edge
# x1, its right edge x2 or both, where the level above lands on it. A port
# track runs no further than that side needs, because CLK is a ring node.
proc finish_cell {ports x1 x2} {
    global tracks pins
    set cell [cellname list self]
    foreach net $tracks {
        set y [track_y $net]
        set xs [lsort -real $pins($net)]
        set left [expr {[lindex $xs 0] - 0.15}]
        set right [expr {[lindex $xs end] + 0.15}]
        if {[dict exists $ports $net]} {
            set side [dict get $ports $net]
            if {$side in {left both}} {
                set left [expr {min($left, $x1)}]
            }
            if {$side in {right both}} {
                set right [expr {max($right, $x2)}]
            }
        }
        if {$right - $left < 0.75} {
            set right [expr {$left + 0.75}] ;# Metal2 area
        }
        rect metal2 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
        if {[dict exists $ports $net]} {
            set ::port_y($cell.$net) $y
            box [um [expr {$left + 0.1}]] [um $y] [um [expr {$left + 0.1}]] [um $y]
            label $net c metal2
            port make
        }
    }
    save $cell
}

# EDGE SELECT
# CLK is a ring node, so its inverter sits next to the port. The a path
# (inverter M3/M4) and the b path (pass gate M5/M6) sit mirrored about the
# n1 driver, each next to its own mux pass gate.

start_cell esed_xor {VSS CLK EN_DIST en enb n0 n1 a b m CLKX VDD}
ntap 0
ptap 0
mos p 1.2 2 0.13 n0 CLK VDD
mos n 1.2 1 0.13 n0 CLK VSS
mos p 2.4 1 0.13 en EN_DIST VDD
mos n 2.4 0.5 0.13 en EN_DIST VSS
mos p 3.6 1 0.13 enb en VDD
mos n 3.6 0.5 0.13 enb en VSS
mos p 4.8 2 0.13 m enb a
mos n 4.8 1 0.13 m en a
mos p 6.0 2 0.13 a n1 VDD
mos n 6.0 1 0.13 a n1 VSS
mos p 7.455 8 0.13 n1 n0 VDD
mos n 7.455 4 0.13 n1 n0 VSS
mos p 8.655 2 0.13 n1 VSS b 0.6
mos n 8.655 1 0.13 n1 VDD b
mos p 9.855 2 0.13 b en m 0.6
mos n 9.855 1 0.13 b enb m
mos p 11.055 4 0.13 CLKX m VDD
mos n 11.055 2 0.13 CLKX m VSS
well -0.6 11.855 8
finish_cell {CLK left EN_DIST left CLKX right VDD both VSS both} -0.6 11.855

# EDGE FLOP
start_cell esed_dff {VSS y n1 x CLK D z n2 qb Q VDD}
ntap 0
ptap 0
mos p 1.2 1 0.13 VDD D x
mos n 1.2 0.5 0.13 VSS D n1
mos p 2.4 1 0.13 x CLK n1
mos n 2.4 2 0.13 VSS CLK y
mos p 3.6 1 0.13 VDD CLK n2
mos n 3.6 2 0.13 y n1 n2
mos p 4.8 3 0.13 VDD n2 qb
mos n 4.8 1.5 0.13 z n2 qb
mos n 6.0 1.5 0.13 z CLK VSS
mos p 6.0 0.5 0.13 n2 CLK y
mos p 7.2 4 0.13 VDD qb Q
mos n 7.2 2 0.13 VSS qb Q
mos p 8.4 0.3 0.3 VDD Q qb
well -0.6 9.2 4
finish_cell {D left CLK left Q right VDD both VSS both} -0.6 9.2

# SENSE AMPLIFIER
# The D side (M2, M4, M6, M8, M10 and buffer M20 to M23) mirrors the
# reference side about the tail M1 at x = 9.6.

start_cell esed_sa {VSS t D vref p n cki outa outb ia ib ba bb s1 s2 DEC decb ckb CK VDD}
# The middle taps keep every device within the kit's 20 um latch-up reach.
ntap 0
ptap 0
ntap 9.6
ptap 6.0
ptap 13.2
mos p 1.2 0.5 0.13 DEC decb VDD
mos n 1.2 0.5 0.13 VSS decb s1
mos p 2.4 0.5 0.13 DEC ba VDD
mos n 2.4 0.5 0.13 DEC ba s1
mos p 3.6 1 0.13 ba ia VDD
mos n 3.6 0.5 0.13 ba ia VSS
mos p 4.8 0.5 0.13 VDD outa ia
mos n 4.8 0.3 0.13 VSS outa ia
mos p 6.0 0.5 0.13 VDD cki outa
mos p 7.2 1 0.13 outa outb VDD
mos n 7.2 1 0.13 outa outb p
mos p 8.4 0.5 0.13 p cki VDD
mos n 8.4 1 0.13 p D t
mos n 9.6 2 0.13 t cki VSS
mos p 10.8 0.5 0.13 VDD cki n
mos n 10.8 1 0.13 t vref n
mos p 12.0 1 0.13 VDD outa outb
mos n 12.0 1 0.13 n outa outb
mos p 13.2 0.5 0.13 outb cki VDD
mos p 14.4 0.5 0.13 ib outb VDD
mos n 14.4 0.3 0.13 ib outb VSS
mos p 15.6 1 0.13 VDD ib bb
mos n 15.6 0.5 0.13 VSS ib bb
mos p 16.8 0.5 0.13 VDD bb decb
mos n 16.8 0.5 0.13 s2 bb decb
mos p 18.0 0.5 0.13 VDD DEC decb
mos n 18.0 0.5 0.13 s2 DEC VSS
mos p 19.2 0.5 0.13 VDD CK ckb
mos n 19.2 1.5 0.13 VSS CK ckb
mos p 20.4 3 0.13 cki ckb VDD
mos n 20.4 0.5 0.13 cki ckb VSS
mos p 22.6 4 0.3 vref vref VDD
mos n 22.6 0.5 2 vref vref VSS
well -0.6 24.6 4

# Reference decoupling: 8 um MIM right of the devices. Its bottom plate
# (Metal5) is tied to VSS and its top plate (TopMetal1) to vref through via
# stacks 1.7 um left of the MIM, because no via may come within 0.81 um of it.
load cap_cmim_w8_l8
set parameters [sg13g2::cap_cmim_defaults]
dict set parameters w 8
dict set parameters l 8
dict set parameters doports 0
sg13g2::cap_cmim_draw $parameters
save cap_cmim_w8_l8
load esed_sa
box [um 30.6] [um 3.6] [um 30.6] [um 3.6]
getcell cap_cmim_w8_l8 child 0 0 parent [um 30.6] [um 3.6]
stack 24.8 [track_y VSS] 5
lappend pins(VSS) 24.8
rect metal5 24.5 [expr {[track_y VSS] - 0.3}] 26.2 [expr {[track_y VSS] + 0.3}]
stack 24.8 [track_y vref] 5
lappend pins(vref) 24.8
square via5 24.8 [track_y vref] 0.31
rect metal6 23.98 [expr {[track_y vref] - 0.82}] 27.2 [expr {[track_y vref] + 0.82}]
finish_cell {CK left D left DEC left VDD both VSS both} -0.6 24.6

# FRONT END
# Both flops sit right of the XOR, one above the other, as drawn (no
# mirror), with their CLK tracks 7.1 um above and below CLKX, so the two
# CLKX branches have the same length. Wiring outside the cells is Metal2
# (tracks carried out of the cells) and Metal3 (verticals). The supplies
# close through Metal4 straps below the flops.

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc line2 {x1 x2 y} {
    rect metal2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

proc line3 {x y1 y2 {half 0.1}} {
    rect metal3 [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

load esed_front

# The window XOR (WIN to WIND, EN_DIST on VSS) stands on the edge select
# XOR, as drawn. Its 4 um NMOS gate pad clears the other's 8 um PMOS pad
# by 0.54 um on Metal2.
set xor_y 0
set window_y 20.0
set dff1_x 14.6
set dff1_y [expr {$port_y(esed_xor.CLKX) + 7.1 - $port_y(esed_dff.CLK)}]
set dff2_y [expr {$port_y(esed_xor.CLKX) - 7.1 - $port_y(esed_dff.CLK)}]
set sa_y -23.3
place esed_xor 0 $xor_y
place esed_xor 0 $window_y
place esed_dff $dff1_x $dff1_y
place esed_dff $dff1_x $dff2_y
place esed_sa 0 $sa_y

# CLKX trunk
set trunk 13.0
line2 11.855 $trunk $port_y(esed_xor.CLKX)
foreach y [list $dff1_y $dff2_y] {
    line2 $trunk 14.0 [expr {$y + $port_y(esed_dff.CLK)}]
    square via2 $trunk [expr {$y + $port_y(esed_dff.CLK)}] 0.1
}
square via2 $trunk $port_y(esed_xor.CLKX) 0.1
line3 $trunk [expr {$dff1_y + $port_y(esed_dff.CLK)}] [expr {$dff2_y + $port_y(esed_dff.CLK)}]

# E1 to the second flop: out of the first flop's right side, back through
# the gap between the flops and down to the second flop's D
set e1 [expr {$dff1_y + $port_y(esed_dff.Q)}]
set d2 [expr {$dff2_y + $port_y(esed_dff.D)}]
set gap 7.1 ;# between the second flop's N-well and the first flop's taps
set column 24.2
set link 13.6
line2 23.8 $column $e1
square via2 $column $e1 0.1
line3 $column $e1 $gap
square via2 $column $gap 0.1
line2 $column $link $gap
square via2 $link $gap 0.1
line3 $link $gap $d2
square via2 $link $d2 0.1
line2 $link 14.0 $d2
pin E1 metal2 $column $e1

# WIND to the first flop
# The drop stays left of the CLKX trunk, whose top via sits one pitch below
# the D track.
set wind [expr {$window_y + $port_y(esed_xor.CLKX)}]
set d1 [expr {$dff1_y + $port_y(esed_dff.D)}]
set window_column 12.4
line2 11.855 $window_column $wind
square via2 $window_column $wind 0.1
line3 $window_column $wind $d1
square via2 $window_column $d1 0.1
line2 $window_column 14.0 $d1

# Flop ports
set e2 [expr {$dff2_y + $port_y(esed_dff.Q)}]
line2 23.8 26.4 $e2
pin E2 metal2 26.4 $e2

# XOR and sense amplifier ports, carried out past the supply rails
foreach {cell y net name} [list esed_xor $window_y CLK WIN esed_xor $xor_y CLK CLK \
        esed_xor $xor_y EN_DIST EN_DIST \
        esed_sa $sa_y CK E1D esed_sa $sa_y D E2D esed_sa $sa_y DEC DEC] {
    set at [expr {$y + $port_y($cell.$net)}]
    line2 -3.6 -0.6 $at
    pin $name metal2 -3.6 $at
}

# SUPPLIES
# Metal3 rails left of the XOR and sense amplifier and right of the flops
set left_vss -2.0
set left_vdd -2.8
set right_vss 24.8
set right_vdd 25.6
set strap_vss -7.3
set strap_vdd -8.0
foreach {cell y} [list esed_xor $window_y esed_xor $xor_y esed_sa $sa_y] {
    foreach {net x} [list VSS $left_vss VDD $left_vdd] {
        set at [expr {$y + $port_y($cell.$net)}]
        line2 $x -0.6 $at
        square via2 $x $at 0.1
    }
}

# Window XOR held in the rising mode
set at [expr {$window_y + $port_y(esed_xor.EN_DIST)}]
line2 $left_vss -0.6 $at
square via2 $left_vss $at 0.1

foreach y [list $dff1_y $dff2_y] {
    foreach {net x} [list VSS $right_vss VDD $right_vdd] {
        set at [expr {$y + $port_y(esed_dff.$net)}]
        line2 23.8 $x $at
        square via2 $x $at 0.1
    }
}
set vss_low [expr {$sa_y + $port_y(esed_sa.VSS)}]
set vdd_high [expr {$window_y + $port_y(esed_xor.VDD)}]
line3 $left_vss $vss_low [expr {$window_y + $port_y(esed_xor.EN_DIST)}] 0.2
line3 $left_vdd [expr {$sa_y + $port_y(esed_sa.VDD)}] $vdd_high 0.2
line3 $left_vss $vss_low $strap_vss 0.2
line3 $left_vdd $strap_vdd $vdd_high 0.2
line3 $right_vss $strap_vss [expr {$dff1_y + $port_y(esed_dff.VSS)}] 0.2
line3 $right_vdd $strap_vdd [expr {$dff1_y + $port_y(esed_dff.VDD)}] 0.2
foreach {net y} [list vss $strap_vss vdd $strap_vdd] {
    set left [set left_$net]
    set right [set right_$net]
    rect metal4 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    square via3 $left $y 0.1
    square via3 $right $y 0.1
}
pin VSS metal3 $left_vss [expr {$strap_vss + 1.0}]
pin VDD metal3 $left_vdd [expr {$strap_vdd + 1.0}]
save esed_front

# GDS
foreach cell {esed_xor esed_dff esed_sa esed_front} {
    load $cell
    gds write [file join $out $cell.gds]
}
quit -noprompt
