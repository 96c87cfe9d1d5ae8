snap internal
drc off
load pll_ring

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

# the metal1 pad grows along the strip or bar it lands on, since growing across would crowd the device strips
proc via1 {x y {along v}} {
    if {$along eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m3 $x $y 0.185
    square via2 $x $y 0.14
}

proc stack {x y {along v}} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    via1 $x $y $along
    via2 $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
    port make
}

# device masters
proc master {device args} {
    box 0 0 0 0
    magic::gencell sky130::$device master_tmp {*}$args
    set def [instance list celldef master_tmp]
    select cell master_tmp
    delete
    return $def
}

proc place {def name x y} {
    box 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

set head_fixed [master sky130_fd_pr__pfet_01v8_lvt w 4.08 l 0.35 nf 14 guard 0 topc 0]
set head_tune [master sky130_fd_pr__pfet_01v8_lvt w 8.16 l 0.7 nf 6 guard 0 topc 0]
# inverter strips carry metal1 only near their own strap, which keeps the ring nodes off the neighbouring strips
set up [master sky130_fd_pr__pfet_01v8 w 3.75 l 0.15 nf 24 guard 0 viasrc +35 viadrn -35]
set hold [master sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 0]
set down [master sky130_fd_pr__nfet_01v8 w 3.5 l 0.15 nf 10 guard 0 viasrc -35 viadrn +35]
set run [master sky130_fd_pr__nfet_01v8 w 4.59 l 0.15 nf 10 guard 0 viasrc -45 viadrn +45]
set foot_fixed [master sky130_fd_pr__nfet_01v8 w 4.08 l 0.5 nf 14 guard 0 botc 0]
set foot_tune [master sky130_fd_pr__nfet_01v8 w 4.08 l 0.5 nf 6 guard 0 botc 0]

# floorplan
set pitch 17.0
set width 51.5
set height 33.2
set origin 0.2
set track_y0 12.2
set track_step 0.9
# band lines from the bottom: vss p2 vdd p1 vss p0 vdd
set node_line {5 3 1}

proc track {line} {
    global track_y0 track_step
    return [expr {$track_y0 + $line * $track_step + 0.15}]
}

proc strips {x0 step count parity} {
    set result {}
    for {set i $parity} {$i <= $count} {incr i 2} {
        lappend result [expr {$x0 + $i * $step}]
    }
    return $result
}

proc stage {k} {
    global head_fixed head_tune up hold down run foot_fixed foot_tune
    global pitch origin node_line
    set x [expr {$origin + $k * $pitch}]
    set previous [expr {($k + 2) % 3}]

    # devices
    # footers and headers sit 0.155 and 0.18 um off their diffusion centre, because only one side has gate contacts
    place $foot_fixed xfoot_fixed$k [expr {$x + 5.98}] 3.495
    place $foot_tune xfoot_tune$k [expr {$x + 14.44}] 3.495
    place $down xdown$k [expr {$x + 3.5}] 9.65
    place $run xrun$k [expr {$x + 9.1}] 9.105
    place $up xup$k [expr {$x + 6.86}] 20.575
    place $hold xhold$k [expr {$x + 13.6}] 19.1
    place $head_tune xhead_tune$k [expr {$x + 13.67}] 27.65
    place $head_fixed xhead_fixed$k [expr {$x + 5.58}] 29.69

    # footers
    foreach xs [concat [strips [expr {$x + 0.45}] 0.79 14 0] [strips [expr {$x + 12.07}] 0.79 6 0]] {
        rect m1 [expr {$xs - 0.115}] 0.85 [expr {$xs + 0.115}] 1.45
    }
    foreach xs [concat [strips [expr {$x + 0.45}] 0.79 14 1] [strips [expr {$x + 12.07}] 0.79 6 1]] {
        via1 $xs 4.9
    }
    rect m2 [expr {$x + 1.11}] 4.74 [expr {$x + 16.15}] 5.06
    rect m1 [expr {$x + 0.45}] 5.525 [expr {$x + 11.51}] 5.785
    rect m1 [expr {$x + 12.07}] 5.525 [expr {$x + 16.81}] 5.785
    foreach xs {2.03 5.98 9.93} {
        via1 [expr {$x + $xs}] 5.655 h
    }
    rect m1 [expr {$x + 13.87}] 5.525 [expr {$x + 14.13}] 6.46
    via1 [expr {$x + 14.0}] 6.3

    # footer node up to the run device
    via2 [expr {$x + 10.5}] 4.9
    rect m3 [expr {$x + 10.35}] 4.9 [expr {$x + 10.65}] 11.0
    via2 [expr {$x + 10.5}] 11.0

    # pull-down and run devices
    foreach xs [strips [expr {$x + 1.1}] 0.48 10 1] {
        via1 $xs 11.0
    }
    rect m2 [expr {$x + 1.45}] 10.84 [expr {$x + 5.55}] 11.16
    foreach xs [strips [expr {$x + 6.7}] 0.48 10 1] {
        via1 $xs 11.0
    }
    rect m2 [expr {$x + 7.05}] 10.84 [expr {$x + 11.15}] 11.16
    foreach xs [concat [strips [expr {$x + 1.1}] 0.48 10 0] [strips [expr {$x + 6.7}] 0.48 10 0]] {
        via1 $xs 8.3
    }
    rect m2 [expr {$x + 0.97}] 8.14 [expr {$x + 11.63}] 8.46
    rect m1 [expr {$x + 0.5}] 11.545 [expr {$x + 5.9}] 11.805
    rect m1 [expr {$x + 0.5}] 7.495 [expr {$x + 5.9}] 7.755
    rect m1 [expr {$x + 0.5}] 7.495 [expr {$x + 0.76}] 11.805
    rect m1 [expr {$x + 6.7}] 11.545 [expr {$x + 13.73}] 11.805
    rect m1 [expr {$x + 6.7}] 6.405 [expr {$x + 12.04}] 6.665
    rect m1 [expr {$x + 11.78}] 6.405 [expr {$x + 12.04}] 11.805

    # ring node stubs
    rect m1 [expr {$x + 2.87}] 11.545 [expr {$x + 3.13}] 18.525
    stack [expr {$x + 3.0}] [track [lindex $node_line $previous]]
    rect m2 [expr {$x + 4.3}] 10.84 [expr {$x + 4.62}] 19.26
    via2 [expr {$x + 4.46}] [track [lindex $node_line $k]]

    # run gate and hold gate
    rect m1 [expr {$x + 13.47}] 11.545 [expr {$x + 13.73}] 18.685
    if {$k == 0} {
        stack [expr {$x + 13.2}] 11.675 h
        rect m3 0 11.525 [expr {$x + 13.385}] 11.825
    } else {
        stack [expr {$x + 13.6}] [track 6]
    }

    # pull-up and hold devices
    foreach xs [concat [strips [expr {$x + 1.1}] 0.48 24 1] [expr {$x + 13.36}]] {
        via1 $xs 19.1
    }
    rect m2 [expr {$x + 1.45}] 18.94 [expr {$x + 13.49}] 19.26
    foreach xs [strips [expr {$x + 1.1}] 0.48 24 0] {
        via1 $xs 22.05
    }
    rect m2 [expr {$x + 0.97}] 21.89 [expr {$x + 12.75}] 22.21
    rect m1 [expr {$x + 0.5}] 18.265 [expr {$x + 12.62}] 18.525
    rect m1 [expr {$x + 0.5}] 22.625 [expr {$x + 12.62}] 22.885
    rect m1 [expr {$x + 0.5}] 18.265 [expr {$x + 0.76}] 22.885
    rect m1 [expr {$x + 13.455}] 19.515 [expr {$x + 13.745}] 19.83
    via1 [expr {$x + 13.84}] 19.1
    rect m2 [expr {$x + 13.68}] 17.565 [expr {$x + 14.0}] 19.26
    via2 [expr {$x + 13.84}] [track 6]

    # riser to the bank
    via2 [expr {$x + 8.5}] 19.1
    rect m3 [expr {$x + 8.35}] 19.1 [expr {$x + 8.65}] 33.2

    # headers
    foreach xs [concat [strips [expr {$x + 1.1}] 0.64 14 1] [strips [expr {$x + 10.7}] 0.99 6 1]] {
        via1 $xs 28.28
    }
    rect m2 [expr {$x + 1.61}] 28.12 [expr {$x + 15.78}] 28.44
    via2 [expr {$x + 2.0}] 28.28
    rect m3 [expr {$x + 1.85}] 22.05 [expr {$x + 2.15}] 28.28
    via2 [expr {$x + 2.0}] 22.05
    rect m1 [expr {$x + 1.1}] 27.395 [expr {$x + 10.06}] 27.655
    foreach xs {3.0 7.0} {
        via1 [expr {$x + $xs}] 27.525 h
    }
    rect m1 [expr {$x + 10.7}] 23.315 [expr {$x + 16.64}] 23.575
    foreach xs {12.0 15.0} {
        via1 [expr {$x + $xs}] 23.445 h
    }
    foreach xs [concat [strips [expr {$x + 1.1}] 0.64 14 0] [strips [expr {$x + 10.7}] 0.99 6 0]] {
        rect m1 [expr {$xs - 0.115}] 31.8 [expr {$xs + 0.115}] 32.25
    }
}

for {set k 0} {$k < 3} {incr k} {
    stage $k
}

# supply rails and taps
rect m1 0 0 $width 0.9
rect ptap 0.3 0.25 [expr {$width - 0.3}] 0.65
rect li 0.42 0.365 [expr {$width - 0.42}] 0.535
rect psc 0.5 0.365 [expr {$width - 0.5}] 0.535
rect mcon 0.5 0.365 [expr {$width - 0.5}] 0.535
rect nwell 0 18.2 $width $height
rect m1 0 32.2 $width 33.1
rect ntap 0.3 32.45 [expr {$width - 0.3}] 32.85
rect li 0.42 32.565 [expr {$width - 0.42}] 32.735
rect nsc 0.5 32.565 [expr {$width - 0.5}] 32.735
rect mcon 0.5 32.565 [expr {$width - 0.5}] 32.735

# ring tracks between shields
set track_left [expr {$origin + 3.0 - 0.3}]
set track_right [expr {$origin + 2 * $pitch + 4.46 + 0.3}]
foreach line {1 3 5} {
    set y [expr {[track $line] - 0.15}]
    rect m3 $track_left $y $track_right [expr {$y + 0.3}]
}
foreach line {2 6} {
    set y [expr {[track $line] - 0.15}]
    rect m3 0 $y [expr {$width - 0.7}] [expr {$y + 0.3}]
}
foreach line {0 4} {
    set y [expr {[track $line] - 0.15}]
    rect m3 0.7 $y $width [expr {$y + 0.3}]
}
rect m3 0 [expr {[track 2] - 0.15}] 0.4 32.835
stack 0.2 32.65
rect m3 [expr {$width - 0.4}] 0.265 $width [expr {[track 4] + 0.15}]
stack [expr {$width - 0.2}] 0.45

# bias straps
foreach {name y} {nfix 5.655 ntail 6.3 ptail 23.445 pfix 27.525} {
    rect m2 0 [expr {$y - 0.16}] $width [expr {$y + 0.16}]
    pin $name m2 0 [expr {$y - 0.16}] 0.3 [expr {$y + 0.16}]
}

# ports
pin run m3 0 11.525 0.3 11.825
pin vdd m1 0 32.2 0.9 33.1
pin vss m1 0 0 0.9 0.9
for {set k 0} {$k < 3} {incr k} {
    set xc [expr {$origin + $k * $pitch + 8.5}]
    pin p$k m3 [expr {$xc - 0.15}] 32.9 [expr {$xc + 0.15}] $height
}

gds write pll_ring.gds
quit -noprompt
