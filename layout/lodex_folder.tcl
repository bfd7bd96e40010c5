# make layout runs this from the project root, in magic -dnull with the kit's magicrc

set output build/layout/lodex_folder.gds

# pitches and levels, um
set device_pitch 1.54
set pair_pitch [expr {4 * $device_pitch}]
set tail_offset [expr {1.5 * $device_pitch}]
set source_strip 1.29
set track_pitch 0.8
set first_track 1.0
set gate_b_track 15.6
set gate_a_track 16.4
set top_tap 17.45
set tail_strap -0.5
set middle_tap -1.35
set tail_top -2.2
set bias_bus -27.58
set lower_tap -28.9
set degeneration_top -30.0
set resistor_top -1.5
set supply_rail -18.4
set ground_rail -38.1

# common-centroid order of the four two-finger devices of a pair
set devices {A B B A}

proc box_um {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# the shared drain is an li stripe with metal1 only where it meets its bus, which keeps the drain
# metal away from the source metal beside it
proc drain_tap {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.26}] [expr {$x + 0.115}] [expr {$y + 0.26}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
    via1 $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# one generated cell per device size, placed by its origin
proc place {device parameters x y} {
    global generated
    set key "$device $parameters"
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$device {*}$parameters]
    }
    load lodex_folder
    box_um $x $y $x $y
    getcell $generated($key) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# offsets, measured on the generated cells, put the diffusion edges of the pair devices and tails
# and the upper ends of the resistors on the levels above
# the generator alternates the gate contacts of fingers shorter than min_allc between top and bottom,
# which leaves the two gates unconnected; the override puts both on top, joined by a strap
proc pair_device {x {drain_metal 0}} {
    place sky130_fd_pr__nfet_01v8_lvt [list w 14.5 l 0.2 nf 2 guard 0 topc 1 botc 0 viasrc $drain_metal min_allc 0.1] $x 7.405
    rect poly [expr {$x - 0.41}] 14.61 [expr {$x + 0.41}] 14.94
    rect li [expr {$x - 0.41}] 14.69 [expr {$x + 0.41}] 14.86
    rect m1 [expr {$x - 0.39}] 14.66 [expr {$x + 0.39}] 14.89
}

# tail strips from left to right: source, drain, source
proc tail {x} {
    global tail_top
    place sky130_fd_pr__nfet_01v8 {w 25 l 1 nf 2 guard 0 topc 0 botc 1} $x [expr {$tail_top - 12.655}]
}

proc degeneration {x} {
    global degeneration_top
    place sky130_fd_pr__res_high_po_2p85 {w 2.85 l 3.1 guard 0} $x [expr {$degeneration_top - 3.6}]
}

proc load_resistor {x} {
    global resistor_top
    place sky130_fd_pr__res_high_po_2p85 {w 2.85 l 12.7 guard 0} $x [expr {$resistor_top - 8.43}]
}

proc interpolation_resistor {x} {
    global resistor_top
    place sky130_fd_pr__res_high_po_2p85 {w 2.85 l 5.1 guard 0} $x [expr {$resistor_top - 4.63}]
}

# P buses in ring order, then N buses, so that neighbouring buses carry signals close in phase and
# little of their coupling loads the differential signal
proc track_y {net} {
    global first_track track_pitch
    scan $net F%2d%s index side
    set track [expr {$index / 2 + 8 * ($side eq "N")}]
    return [expr {$first_track + $track * $track_pitch}]
}

# substrate taps strapped in li only, so that metal1 can cross them; the row ends tie them to VSS
proc tap_row {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect psc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

proc tap_tie {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# pair k: devices ABBA, drains on the folder's buses, sources on the tail strap, tail and
# degeneration resistor below
proc pair {k x} {
    global devices device_pitch gate_a_track gate_b_track tail_strap tail_top bias_bus degeneration_top
    global tail_offset source_strip
    set folder [expr {$k % 8}]
    set output [format F%02d [expr {2 * $folder}]]
    if {($k / 8) % 2 == 0} {
        set drain(A) ${output}N
        set drain(B) ${output}P
    } else {
        set drain(A) ${output}P
        set drain(B) ${output}N
    }
    set gate(A) P$k
    set gate(B) N[expr {39 - $k}]
    set track(A) $gate_a_track
    set track(B) $gate_b_track

    for {set i 0} {$i < 4} {incr i} {
        set side [lindex $devices $i]
        set xc [expr {$x + $i * $device_pitch}]
        pair_device $xc
        rect m1 [expr {$xc - 0.145}] 14.66 [expr {$xc + 0.145}] [expr {$track($side) + 0.23}]
        via1 $xc $track($side)
        drain_tap $xc [track_y $drain($side)]
        foreach source {-0.49 0.49} {
            rect m1 [expr {$xc + $source - 0.115}] [expr {$tail_strap - 0.2}] [expr {$xc + $source + 0.115}] 0.0
        }
    }

    set x_last [expr {$x + 3 * $device_pitch}]
    rect m1 [expr {$x - 0.605}] [expr {$tail_strap - 0.2}] [expr {$x_last + 0.605}] [expr {$tail_strap + 0.2}]
    foreach side {A B} {
        rect m2 [expr {$x - 0.2}] [expr {$track($side) - 0.2}] [expr {$x_last + 0.2}] [expr {$track($side) + 0.2}]
        pin $gate($side) m2 [expr {$x - 0.2}] [expr {$track($side) - 0.2}] [expr {$x_last + 0.2}] [expr {$track($side) + 0.2}]
    }

    set xt [expr {$x + $tail_offset}]
    tail $xt
    rect m1 [expr {$xt - 0.115}] $tail_top [expr {$xt + 0.115}] $tail_strap
    set ys [expr {$bias_bus + 1.0}]
    foreach side {-1 1} {
        via1 [expr {$xt + $side * $source_strip}] $ys
    }
    rect m2 [expr {$xt - $source_strip - 0.16}] [expr {$ys - 0.16}] [expr {$xt + $source_strip + 0.16}] [expr {$ys + 0.16}]
    rect m2 [expr {$xt - 0.16}] [expr {$degeneration_top - 0.9}] [expr {$xt + 0.16}] $ys
    via1 $xt [expr {$degeneration_top - 0.9}]
    degeneration $xt
}

# dummy device, tail and degeneration resistor, every terminal on metal1 tied to the end strap
# the dummy tail keeps the tail pitch, so it does not sit under the dummy device
proc dummy_column {x xt strap_x} {
    global tail_strap top_tap tail_top bias_bus degeneration_top ground_rail
    pair_device $x 100
    rect m1 [expr {$x - 0.605}] [expr {$tail_strap - 0.2}] [expr {$x + 0.605}] [expr {$top_tap + 0.25}]
    tail $xt
    rect m1 [expr {$xt - 1.405}] [expr {$bias_bus - 0.25}] [expr {$xt + 1.405}] $tail_top
    degeneration $xt
    rect m1 [expr {$xt - 1.405}] $ground_rail [expr {$xt + 1.405}] $degeneration_top
    foreach y [list [expr {$top_tap - 0.25}] [expr {$tail_strap - 0.2}]] {
        rect m1 [expr {min($x, $strap_x)}] $y [expr {max($x, $strap_x)}] [expr {$y + 0.4}]
    }
    rect m1 [expr {min($xt, $strap_x)}] -15.0 [expr {max($xt, $strap_x)}] -14.6
}

# resistor arrays hang below the buses: tops reach their bus on metal3
proc riser {x net} {
    global resistor_top
    set y [track_y $net]
    via1 $x [expr {$resistor_top - 1.4}]
    rect m2 [expr {$x - 0.2}] [expr {$resistor_top - 1.6}] [expr {$x + 0.2}] [expr {$resistor_top - 0.5}]
    via2 $x [expr {$resistor_top - 0.7}]
    rect m3 [expr {$x - 0.2}] [expr {$resistor_top - 0.9}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $x $y
}

proc dummy_resistor {kind x} {
    global resistor_top ground_rail
    $kind $x
    rect m1 [expr {$x - 1.405}] $ground_rail [expr {$x + 1.405}] [expr {$resistor_top - 0.06}]
}

load lodex_folder
snap internal

set x0 0.0
set first_tail [expr {$x0 + $tail_offset}]
set last_tail [expr {$first_tail + 39 * $pair_pitch}]
set left_strap [expr {$first_tail - $pair_pitch - 3.5}]
set right_edge [expr {$x0 + 40 * $pair_pitch}]
set right_strap [expr {$last_tail + $pair_pitch + 3.5}]

# pairs in ladder order, with dummy columns at the row ends
for {set k 0} {$k < 40} {incr k} {
    pair $k [expr {$x0 + $k * $pair_pitch}]
}
dummy_column [expr {$x0 - $device_pitch}] [expr {$first_tail - $pair_pitch}] [expr {$left_strap + 0.5}]
dummy_column $right_edge [expr {$last_tail + $pair_pitch}] [expr {$right_strap - 0.5}]

# bias bus on the tail gates
rect m1 [expr {$first_tail - 1.2}] [expr {$bias_bus - 0.22}] [expr {$last_tail + 1.2}] [expr {$bias_bus + 0.22}]
pin VBN_FOLD m1 [expr {$first_tail - 1.2}] [expr {$bias_bus - 0.22}] [expr {$first_tail + 1.2}] [expr {$bias_bus + 0.22}]

# resistor arrays: loads, then the interpolation ring, each with a dummy at both ends
set resistor_pitch 4.0
set x [expr {$right_strap + 4.0}]
set loads_start $x
dummy_resistor load_resistor $x
for {set j 0} {$j < 8} {incr j} {
    foreach side {P N} {
        set x [expr {$x + $resistor_pitch}]
        load_resistor $x
        riser $x [format F%02d%s [expr {2 * $j}] $side]
    }
}
set x [expr {$x + $resistor_pitch}]
dummy_resistor load_resistor $x
rect m1 [expr {$loads_start + $resistor_pitch - 1.405}] [expr {$supply_rail - 0.6}] [expr {$x - $resistor_pitch + 1.405}] [expr {$supply_rail + 0.6}]
pin VDDA m1 [expr {$loads_start + $resistor_pitch - 1.405}] [expr {$supply_rail - 0.6}] [expr {$loads_start + $resistor_pitch + 1.405}] [expr {$supply_rail + 0.6}]

# F15 closes the ring on folder 0 with its sides swapped
set x [expr {$x + $resistor_pitch + 2.0}]
dummy_resistor interpolation_resistor $x
for {set j 0} {$j < 8} {incr j} {
    foreach side {P N} {
        set near [format F%02d%s [expr {2 * $j}] $side]
        set middle [format F%02d%s [expr {2 * $j + 1}] $side]
        if {$j < 7} {
            set far [format F%02d%s [expr {2 * $j + 2}] $side]
        } else {
            set far F00[expr {$side eq "P" ? "N" : "P"}]
        }
        set xa [expr {$x + $resistor_pitch}]
        set x [expr {$xa + $resistor_pitch}]
        interpolation_resistor $xa
        riser $xa $near
        interpolation_resistor $x
        riser $x $far
        set y [expr {$resistor_top - 9.2}]
        rect m1 [expr {$xa - 1.405}] [expr {$y - 0.6}] [expr {$x + 1.405}] [expr {$y + 0.6}]
        pin $middle m1 [expr {$xa + 1.405}] [expr {$y - 0.6}] [expr {$x - 1.405}] [expr {$y + 0.6}]
    }
}
set x [expr {$x + $resistor_pitch}]
dummy_resistor interpolation_resistor $x
set far_edge [expr {$x + 3.0}]

# output buses over the pair row, out to the resistor arrays
for {set j 0} {$j < 16} {incr j 2} {
    foreach side {P N} {
        set net [format F%02d%s $j $side]
        set y [track_y $net]
        rect m2 [expr {$x0 - 0.5}] [expr {$y - 0.15}] $far_edge [expr {$y + 0.15}]
        pin $net m2 [expr {$x0 - 0.5}] [expr {$y - 0.15}] [expr {$x0 + 0.5}] [expr {$y + 0.15}]
    }
}

# substrate taps and ground
foreach y [list $top_tap $middle_tap $lower_tap] {
    tap_row $left_strap $right_strap $y
    tap_tie $left_strap [expr {$left_strap + 1.0}] $y
    tap_tie [expr {$right_strap - 1.0}] $right_strap $y
}
tap_row $left_strap $far_edge $ground_rail
tap_tie $left_strap $far_edge $ground_rail
rect m1 $left_strap [expr {$ground_rail - 0.25}] $far_edge [expr {$ground_rail + 1.0}]
foreach strap [list $left_strap [expr {$right_strap - 1.0}]] {
    rect m1 $strap $ground_rail [expr {$strap + 1.0}] [expr {$top_tap + 0.25}]
}
pin VSS m1 $left_strap [expr {$ground_rail - 0.25}] [expr {$left_strap + 1.0}] [expr {$ground_rail + 1.0}]

file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt
