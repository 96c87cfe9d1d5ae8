snap internal
load pll_bank

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# cuts with their metal
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
}

# x y is the lower left corner of a capacitor's metal3, or of a transistor's guard ring centre line
proc place {device name x y turn args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$turn} {
        rotate 90
    }
    if {[string match *cap* $device]} {
        move to [um $x] [um $y]
    } else {
        move to [um [expr {$x - 0.265}]] [um [expr {$y - 0.265}]]
    }
    select clear
}

# capacitors
place sky130_fd_pr__cap_mim_m3_1 xcap4 0.2 0.2 0 w 11.28 l 11.28
place sky130_fd_pr__cap_mim_m3_1 xcap3 0.2 13.08 0 w 5.56 l 11.28
place sky130_fd_pr__cap_mim_m3_1 xcap1 8.82 13.08 0 w 2.71 l 5.56
place sky130_fd_pr__cap_mim_m3_1 xcap0 8.82 20.24 0 w 2.71 l 2.71
place sky130_fd_pr__cap_mim_m3_1 xcap2 0.2 25.96 0 w 5.56 l 5.56

# column switches
place sky130_fd_pr__nfet_01v8 xsw4 15.1 0.3 0 w 11.42 l 0.15 nf 1
place sky130_fd_pr__nfet_01v8 xsw3 15.1 13.29 0 w 5.71 l 0.15 nf 1

# rows above the capacitors
set tie_x 8.1
set switch_x 10.7
foreach row {0 1 2 3 4} bit {3 4 2 1 0} {
    set row_y($bit) [expr {23.9 + 1.58 * $row}]
    place sky130_fd_pr__pfet_01v8 xtie$bit $tie_x $row_y($bit) 1 w 0.42 l 0.15 nf 1
}
# switch 1 shares both long guard sides, whose contacts would fall between its neighbours' contacts
foreach bit {2 1 0} width {2.86 1.43 1.07} sides {1 0 1} {
    place sky130_fd_pr__nfet_01v8 xsw$bit $switch_x $row_y($bit) 1 w $width l 0.15 nf 1 glc $sides grc $sides
    set switch_w($bit) $width
}

# node on metal4
rect metal4 8.3 0 8.9 0.8
rect metal4 2.0 11.3 4.0 13.7
rect metal4 9.5 11.3 11.2 13.7
rect metal4 9.5 18.4 11.2 20.9
rect metal4 2.0 24.2 4.0 26.6
rect metal4 2.0 25.0 8.55 25.7

# it reaches the ties on a metal3 bus, which keeps 1.2 um from every bottom plate
rect metal3 8.03 24.7 8.47 31.5
via3 8.25 25.35
foreach bit {3 4 2 1 0} side {1.01 0.57 1.01 0.57 1.01} {
    set y [expr {$row_y($bit) + $side}]
    via2 8.25 $y
    rect metal2 8.1 [expr {$y - 0.13}] 9.3 [expr {$y + 0.13}]
    via1 9.14 $y
}

# plates 4 and 1 on metal3
rect metal3 13.2 11.0 15.19 11.58
rect metal3 14.69 11.0 15.19 26.75
via2 14.94 11.3
rect metal2 14.94 11.17 15.7 11.43
via1 15.67 11.3
set y [expr {$row_y(4) + 1.01}]
via2 14.94 $y
rect metal2 9.0 [expr {$y - 0.13}] 14.94 [expr {$y + 0.13}]
via1 9.14 $y

rect metal3 13.2 13.5 14.29 14.0
rect metal3 13.79 13.5 14.29 29.9
set y [expr {$row_y(1) + 1.01}]
via2 14.04 $y
rect metal2 9.0 [expr {$y - 0.13}] 14.04 [expr {$y + 0.13}]
via1 9.14 $y
via1 12.2 $y

# plate 0 on metal3
rect metal3 12.0 23.2 12.5 31.0
set y [expr {$row_y(0) + 0.57}]
via2 12.25 $y
rect metal2 9.0 [expr {$y - 0.13}] 12.25 [expr {$y + 0.13}]
via1 9.14 $y
via1 11.7 $y

# plates 3 and 2 on metal2
via2 6.45 17.05
rect metal2 6.4 16.92 15.7 17.18
via1 15.67 17.05
set y [expr {$row_y(3) + 0.57}]
via2 6.45 $y
rect metal2 6.4 [expr {$y - 0.13}] 9.14 [expr {$y + 0.13}]
via1 9.14 $y
set y [expr {$row_y(2) + 0.57}]
via2 6.45 $y
rect metal2 6.4 [expr {$y - 0.13}] 11.7 [expr {$y + 0.13}]
via1 9.14 $y
via1 11.7 $y

# band lines
foreach bit {2 1 0} {
    set y [expr {$row_y($bit) + 0.79}]
    rect metal1 9.555 [expr {$y - 0.145}] 11.325 [expr {$y + 0.145}]
    set pad [expr {$switch_x + $switch_w($bit) + 0.945}]
    rect metal1 $pad [expr {$y - 0.145}] 17.0 [expr {$y + 0.145}]
}
foreach bit {3 4} {
    set y [expr {$row_y($bit) + 0.79}]
    rect metal1 9.555 [expr {$y - 0.145}] 17.0 [expr {$y + 0.145}]
}
via1 15.89 20.06
rect metal2 15.76 20.06 16.02 [expr {$row_y(3) + 0.79}]
via1 15.89 [expr {$row_y(3) + 0.79}]
via1 15.89 12.78
rect metal2 15.89 12.65 16.73 12.91
rect metal2 16.47 12.65 16.73 [expr {$row_y(4) + 0.79}]
via1 16.6 [expr {$row_y(4) + 0.79}]

# unused gate pads
rect metal1 15.745 0.6 16.035 0.925
rect metal1 15.745 13.59 16.035 13.915
foreach bit {0 1 2 3 4} {
    set y [expr {$row_y($bit) + 0.79}]
    rect metal1 8.42 [expr {$y - 0.145}] 8.725 [expr {$y + 0.145}]
}

# vss rail and sources
rect metal1 16.3 0.1 16.9 20.75
rect metal1 15.995 1.085 16.3 12.505
rect metal1 15.995 14.075 16.3 19.785
foreach y {0.3 2.3 4.3 6.3 8.3 10.3 12.3 14.3 16.3 18.3 20.3} {
    mcon 16.68 $y
}

# row sources
set rail_y $row_y(1)
rect metal1 10.55 [expr {$rail_y - 0.15}] 15.9 [expr {$rail_y + 0.15}]
rect metal1 11.485 [expr {$row_y(2) + 1.125}] 14.345 $rail_y
rect metal1 11.485 $rail_y 12.915 [expr {$rail_y + 0.455}]
foreach x {11.0 12.5 14.0} {
    mcon $x $rail_y
}
rect metal1 10.4 31.6 17.0 31.95
rect metal1 11.485 31.345 12.555 31.6
foreach x {11.0 12.9} {
    mcon $x 31.8
}
via1 15.6 $rail_y
rect metal2 15.47 $rail_y 15.73 31.78
via1 15.6 31.78

# the column rail reaches the top strap on metal3, clear of the band lines
via1 16.6 0.45
rect metal2 16.47 0.32 16.83 1.1
via2 16.65 0.95
rect metal3 16.45 0.78 16.85 31.45
via2 16.65 31.28
rect metal2 16.47 31.14 16.83 31.91
via1 16.6 31.78

# vdd strap
rect metal1 0.2 32.2 17.0 32.55
rect metal1 8.4 31.65 9.9 32.2
foreach x {8.6 9.1 9.6} {
    mcon $x 31.8
}

# ports
proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
pin node metal4 8.3 0 8.9 0.3
foreach bit {0 1 2 3 4} {
    set y [expr {$row_y($bit) + 0.79}]
    pin band$bit metal1 16.7 [expr {$y - 0.145}] 17.0 [expr {$y + 0.145}]
}
pin vdd metal1 0.2 32.2 1.0 32.55
pin vss metal1 16.2 31.6 17.0 31.95

select top cell
puts "pll_bank bbox [box values]"
gds write pll_bank.gds
quit -noprompt
