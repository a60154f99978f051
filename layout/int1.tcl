# First integrator layout
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/int1.tcl
#
# Each cell is two rows of devices facing a channel of one Metal4 track per net.
# NMOS terminals reach their track on Metal3 stubs from below, PMOS terminals and
# capacitor plates on Metal5 stubs from above, so the two sets of stubs never share
# a layer where they cross. Every size comes from the schematic.

set out build/layout
file mkdir $out

# Geometry in um
set track_pitch 0.7
set track_width 0.3
set stub_width 0.3
set pad 0.4
set stub_offset 0.5
set slot_gap 0.5
set nwell_margin 1.0

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layers x y size} {
    set h [expr {$size / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Make one kit cell per device and parameter set, and keep its definition
proc kit_cell {device args} {
    global cells
    set key "$device $args"
    if {![info exists cells($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$device scratch {*}$args
        set cells($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $cells($key)
}

# Transistors have their gate contact on the side that faces the channel
proc device_cell {type w l} {
    set sides [expr {$type eq "nmos" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    return [kit_cell sg13_hv_$type w $w l $l nf 1 {*}$sides viasrc 0 viadrn 0 viagate 100]
}

proc cap_cell {w l} {
    return [kit_cell cap_cmim w $w l $l]
}

proc place {name def x y} {
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Record a terminal that must reach the track of its net
proc terminal {row net x y} {
    global terminals
    lappend terminals($row) [list $net $x $y]
}

# Place one row of transistors
# Each entry is {name type w l drain gate source}; NMOS faces up, PMOS faces down.
proc device_row {row devices x0 y0} {
    global stub_offset pad slot_gap
    set x $x0
    foreach device $devices {
        lassign $device name type w l drain gate source
        set half [expr {$l / 2.0 + 0.34}]
        set left [expr {$x + $pad / 2.0 + $slot_gap / 2.0}]
        set center [expr {$left + $stub_offset + $half}]
        set strip [expr {$l / 2.0 + 0.19}]
        set edge $y0
        if {$type eq "nmos"} {
            set cy [expr {$y0 + $w / 2.0}]
            set foot [expr {$y0 - 0.5}]
            set gate_pad [expr {$cy + $w / 2.0 + 0.22}]
            set gate_foot [expr {$gate_pad + 0.6}]
        } else {
            set cy [expr {$y0 - $w / 2.0}]
            set foot [expr {$y0 + 0.5}]
            set gate_pad [expr {$cy - $w / 2.0 - 0.22}]
            set gate_foot [expr {$gate_pad - 0.6}]
        }
        place $name [device_cell $type $w $l] $center $cy

        # Bring drain and source out beside the device on Metal1
        set xd [expr {$center - $strip}]
        set xs [expr {$center + $strip}]
        set stub_d [expr {$center - $half - $stub_offset}]
        set stub_s [expr {$center + $half + $stub_offset}]
        foreach {xt xstub net} [list $xd $stub_d $drain $xs $stub_s $source] {
            rect metal1 [expr {$xt - 0.1}] [expr {min($edge, $foot)}] [expr {$xt + 0.1}] [expr {max($edge, $foot)}]
            rect metal1 [expr {min($xt, $xstub) - 0.15}] [expr {$foot - 0.15}] [expr {max($xt, $xstub) + 0.15}] [expr {$foot + 0.15}]
            terminal $row $net $xstub $foot
        }

        # Bring the gate out on Metal2
        rect metal2 [expr {$center - 0.15}] [expr {min($gate_pad, $gate_foot) - 0.15}] [expr {$center + 0.15}] [expr {max($gate_pad, $gate_foot) + 0.15}]
        terminal $row $gate $center $gate_foot
        set x [expr {$stub_s + $pad / 2.0 + $slot_gap / 2.0}]
    }
    return $x
}

# Draw the stub of every terminal to its track
proc stubs {row} {
    global terminals track stub_width pad
    set half [expr {$stub_width / 2.0}]
    foreach terminal $terminals($row) {
        lassign $terminal net x y
        set yt $track($net)
        if {$row eq "n"} {
            square {via1 via2} $x $y $pad
            rect metal3 [expr {$x - $half}] $y [expr {$x + $half}] $yt
            square via3 $x $yt $pad
        } else {
            square {via1 via2 via3 via4} $x $y $pad
            rect metal5 [expr {$x - $half}] $yt [expr {$x + $half}] $y
            square via4 $x $yt $pad
        }
    }
}

# Tie a row's bulk strip to its track at the row's left end
proc tap_strip {row net x1 x2 y} {
    if {$row eq "n"} {
        set diff hvpsubdiff
        set contact hvpsc
    } else {
        set diff hvnsubdiff
        set contact hvnsc
    }
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    terminal $row $net [expr {$x1 + 0.3}] $y
}

# Label each port on its track
proc port_labels {ports x} {
    global track
    set index 1
    foreach net $ports {
        box ${x}um $track($net)um ${x}um $track($net)um
        label $net c metal4
        port make $index
        port use [expr {$net in {VDDA VSS} ? "power" : "signal"}]
        incr index
    }
}

# Draw the channel, one line a net plus VSS shields
# A net named again is a shield line of that net, tied at the left end. A line given
# as {shield net length} is a shield whose right end, of that length, belongs to the
# net on a neighbouring line and is joined to it there.
proc tracks {lines x1 x2 y0} {
    global track shields track_pitch track_width
    set shields {}
    set spurs {}
    set half [expr {$track_width / 2.0}]
    set y $y0
    foreach line $lines {
        lassign $line net owner length
        if {[info exists track($net)]} {
            lappend shields $y
        } else {
            set track($net) $y
        }
        if {$owner eq ""} {
            rect metal4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        } else {
            set xs [expr {$x2 - $length}]
            rect metal4 $x1 [expr {$y - $half}] [expr {$xs - 1.0}] [expr {$y + $half}]
            rect metal4 $xs [expr {$y - $half}] $x2 [expr {$y + $half}]
            lappend spurs [list $owner $y]
        }
        set y [expr {$y + $track_pitch}]
    }

    # Join each spur to its net at the right end
    foreach spur $spurs {
        lassign $spur owner y
        set yo $track($owner)
        if {abs($yo - $y) > $track_pitch + 0.01} {
            error "tracks: the spur of $owner is not beside its line"
        }
        rect metal4 [expr {$x2 - $track_width}] [expr {min($y, $yo) - $half}] $x2 [expr {max($y, $yo) + $half}]
    }
    return $y
}

# Order pairs outward from the middle, so that every line of one side has the mirror
# of its neighbours beside its partner on the other side
proc nest {pairs} {
    set left {}
    set right {}
    foreach pair $pairs {
        set left [linsert $left 0 [lindex $pair 0]]
        lappend right [lindex $pair 1]
    }
    return [concat $left $right]
}

# Integrator OTA
proc int_ota {} {
    global terminals track nwell_margin pad
    array unset terminals
    array unset track
    load int_ota -force

    set ports {VDDA VSS IB VCM INP INN OUTP OUTN P1 P1B P2 P2B}

    # NMOS row: bias, input pair and sinks in common centroid, cascodes, CMFB switches
    set nrow {
        {DN1 nmos 2 4 VSS VSS VSS}
        {MB1 nmos 2 4 IB IB VSS}
        {MB2 nmos 1 4 VBP IB VSS}
        {MB6 nmos 1 4 VCP IB VSS}
        {MB5 nmos 1 8 VCN VCN VSS}
        {MT1 nmos 2 4 TAIL IB VSS}
        {DN2 nmos 4 1 VSS VSS VSS}
        {M1A nmos 4 1 FOLDN INP TAIL}
        {M2A nmos 4 1 FOLDP INN TAIL}
        {M2B nmos 4 1 FOLDP INN TAIL}
        {M1B nmos 4 1 FOLDN INP TAIL}
        {DN3 nmos 4 1 VSS VSS VSS}
        {MT2 nmos 2 4 TAIL IB VSS}
        {DN4 nmos 0.5 4 VSS VSS VSS}
        {MN1A nmos 0.5 4 SINKN CMFB VSS}
        {MN2A nmos 0.5 4 SINKP CMFB VSS}
        {MN2B nmos 0.5 4 SINKP CMFB VSS}
        {MN1B nmos 0.5 4 SINKN CMFB VSS}
        {DN5 nmos 0.5 4 VSS VSS VSS}
        {MNC1 nmos 2 1 OUTN VCN SINKN}
        {MNC2 nmos 2 1 OUTP VCN SINKP}
        {MS3 nmos 1 0.45 BOTP P1 IB}
        {MS4 nmos 1 0.45 BOTN P1 IB}
        {MS7 nmos 1 0.45 BOTP P2 CMFB}
        {MS8 nmos 1 0.45 BOTN P2 CMFB}
        {MS1N nmos 1 0.45 TOPP P1 VCM}
        {MS2N nmos 1 0.45 TOPN P1 VCM}
        {MS5N nmos 1 0.45 TOPP P2 OUTP}
        {MS6N nmos 1 0.45 TOPN P2 OUTN}
        {DN6 nmos 1 0.45 VSS VSS VSS}
    }

    # PMOS row: bias, folding sources in common centroid, cascodes, CMFB switches
    set prow {
        {DP1 pmos 2 4 VDDA VDDA VDDA}
        {MB3 pmos 2 4 VBP VBP VDDA}
        {MB4 pmos 2 4 VCN VBP VDDA}
        {MB7 pmos 1 10 VCP VCP VDDA}
        {DP2 pmos 3 4 VDDA VDDA VDDA}
        {MP1A pmos 3 4 FOLDN VBP VDDA}
        {MP2A pmos 3 4 FOLDP VBP VDDA}
        {MP2B pmos 3 4 FOLDP VBP VDDA}
        {MP1B pmos 3 4 FOLDN VBP VDDA}
        {DP3 pmos 3 4 VDDA VDDA VDDA}
        {MPC1 pmos 4 1 OUTN VCP FOLDN}
        {MPC2 pmos 4 1 OUTP VCP FOLDP}
        {MS1P pmos 1 0.45 TOPP P1B VCM}
        {MS2P pmos 1 0.45 TOPN P1B VCM}
        {MS5P pmos 1 0.45 TOPP P2B OUTP}
        {MS6P pmos 1 0.45 TOPN P2B OUTN}
        {DP4 pmos 1 0.45 VDDA VDDA VDDA}
    }

    set caps {{CR1 TOPP BOTP} {CS1 OUTP CMFB} {CS2 OUTN CMFB} {CR2 TOPN BOTN}}
    # Keep clocks away from the signal pairs, behind a VSS shield
    set pairs {{INP INN} {FOLDN FOLDP} {SINKN SINKP} {OUTN OUTP} {TOPN TOPP} {BOTN BOTP}}
    set lines [concat {P1 P1B P2 P2B VSS} [nest $pairs] {VSS IB VBP VCN VCP TAIL CMFB VCM VDDA}]
    two_rows int_ota $ports $lines $nrow $prow $caps
}

# Draw a cell of two device rows around its channel
# Capacitors, each {name top bottom} of 8.1 um units, sit beside the PMOS row.
proc two_rows {cell ports lines nrow prow caps} {
    global terminals track shields nwell_margin pad track_pitch
    set nmax 0
    foreach device $nrow {
        set nmax [expr {max($nmax, [lindex $device 2])}]
    }
    set pmax 0
    foreach device $prow {
        set pmax [expr {max($pmax, [lindex $device 2])}]
    }

    # Rows and channel
    set y_nrow 0
    set channel [expr {$y_nrow + $nmax + 2.0}]
    set channel_top [expr {$channel + [llength $lines] * $track_pitch}]
    set y_prow [expr {$channel_top + $pmax + 1.5}]
    set xn [device_row n $nrow 2.0 $y_nrow]
    set xp [device_row p $prow 2.0 $y_prow]

    # Capacitors beside the PMOS row, top plate first
    set terminals(c) {}
    set x [expr {$xp + 3.0}]
    set cap [cap_cell 8.1 8.1]
    set cy [expr {$y_prow - 4.65}]
    foreach entry $caps {
        lassign $entry name top bottom
        place $name $cap [expr {$x + 4.65}] $cy
        rect metal6 [expr {$x - 2.3}] [expr {$cy - 0.9}] [expr {$x + 4.65}] [expr {$cy + 0.9}]
        square {via5} [expr {$x - 1.5}] $cy 1.3
        square {metal5} [expr {$x - 1.5}] $cy 1.3
        terminal c $top [expr {$x - 1.5}] [expr {$cy - 0.65}]
        terminal c $bottom [expr {$x + 4.65}] [expr {$cy - 4.65}]
        set x [expr {$x + 9.3 + 4.0}]
    }
    set xend [expr {max($x, $xn)}]

    # Bulk strips
    tap_strip n VSS 0.5 $xn -2.0
    tap_strip p VDDA 0.5 $xp [expr {$y_prow + 1.5}]
    rect nwell [expr {0.5 - $nwell_margin}] [expr {$y_prow - $pmax - 1.4}] [expr {$xp + $nwell_margin}] [expr {$y_prow + 1.5 + 0.3 + $nwell_margin}]

    # Tracks and stubs
    tracks $lines 0 $xend $channel
    set nets $ports
    foreach terminal [concat $terminals(n) $terminals(p) $terminals(c)] {
        lappend nets [lindex $terminal 0]
    }
    foreach net $nets {
        if {![info exists track($net)]} {
            error "$cell: net $net has no place in the channel"
        }
    }
    stubs n
    stubs p

    # Tie the shields to the bulk strip's riser
    foreach y $shields {
        rect metal3 0.65 -2.0 0.95 $y
        square via3 0.8 $y $pad
    }
    foreach terminal $terminals(c) {
        lassign $terminal net x y
        rect metal5 [expr {$x - 0.15}] $track($net) [expr {$x + 0.15}] $y
        square via4 $x $track($net) $pad
    }
    port_labels $ports 0.2

    select top cell
    gds write $::out/$cell.gds
}

# Mirror a row of devices about its center
# Each device pairs with the one that carries the mirrored nets, P side on the left
# and its partner on the right with drain and source swapped, so that both sides
# of every pair see the same neighbours. Devices that mirror onto themselves (the
# shorting switches) sit in the middle. Groups run from the outer edge inwards, and
# a dummy pair stands wherever the list has a bar.
proc mirror_row {devices pairs groups dummy} {
    foreach pair $pairs {
        lassign $pair p n
        set map($p) $n
        set map($n) $p
        set left_net($p) 1
    }
    foreach device $devices {
        lassign $device name type w l drain gate source
        foreach net [list $drain $gate $source] {
            if {![info exists map($net)]} {
                set map($net) $net
            }
        }
    }
    set left {}
    set center {}
    set used {}
    foreach device $devices {
        lassign $device name type w l drain gate source
        if {$name in $used} {
            continue
        }
        set mirrored [list $map($source) $map($gate) $map($drain)]
        set partner {}
        foreach other $devices {
            lassign $other oname otype ow ol odrain ogate osource
            if {$oname ni $used && $otype eq $type && $ow == $w && $ol == $l && $ogate eq [lindex $mirrored 1]
                    && [lsort [list $odrain $osource]] eq [lsort [list [lindex $mirrored 0] [lindex $mirrored 2]]]} {
                set partner $oname
                break
            }
        }
        if {$partner eq ""} {
            error "mirror_row: $name has no mirror image"
        }
        lappend used $name $partner
        if {$partner eq $name} {
            lappend center $device
            continue
        }
        set score 0
        foreach net [list $drain $gate $source] {
            if {[info exists left_net($net)]} {
                incr score
            } elseif {$map($net) ne $net} {
                incr score -1
            }
        }
        if {$score >= 0} {
            lappend left [list $device [concat $partner $type $w $l $mirrored]]
        } else {
            foreach other $devices {
                if {[lindex $other 0] eq $partner} {
                    lassign $other oname otype ow ol odrain ogate osource
                    lappend left [list $other [list $name $type $w $l $map($osource) $map($ogate) $map($odrain)]]
                }
            }
        }
    }

    # Order the pairs by group, outer edge first, with a dummy pair at each bar
    set ordered {}
    set dummies 0
    foreach prefix $groups {
        if {$prefix eq "|"} {
            set name [lindex $dummy 0][incr dummies]
            lappend ordered [list [concat ${name}L [lrange $dummy 1 end]] [concat ${name}R [lrange $dummy 1 end]]]
            continue
        }
        foreach entry $left {
            if {[string match $prefix* [lindex $entry 0 0]]} {
                lappend ordered $entry
            }
        }
    }
    if {[llength $ordered] != [llength $left] + $dummies} {
        error "mirror_row: a device belongs to no group"
    }
    set row {}
    foreach entry $ordered {
        lappend row [lindex $entry 0]
    }
    set row [concat $row $center]
    foreach entry [lreverse $ordered] {
        lappend row [lindex $entry 1]
    }
    return $row
}

# Integrator 1 switches
# The devices come from the schematic netlist. The decision logic and the reference
# switches sit at the outer edges behind a dummy, away from the summing-node and
# top-plate switches, whose coupling to the reference plates would add to Cref.
proc int1_sw {} {
    global terminals track
    array unset terminals
    array unset track
    load int1_sw -force

    set netlist [open build/xschem/int1_sw.spice]
    set text [regsub -all {\n\+} [read $netlist] " "]
    close $netlist
    set ports {}
    set rows(nmos) {}
    set rows(pmos) {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> list]} {
            set ports $list
        } elseif {[regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_(nmos|pmos)\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $line -> name drain gate source type w l]} {
            lappend rows($type) [list $name $type $w $l $drain $gate $source]
        }
    }

    # Keep clocks and decisions away from the signal pairs, behind a VSS shield
    set clocks {P1 P1B P2 P2B P1D P1DB P2D P2DB REVI REVIB R1 R1B G24 G24B SETTLE SETTLEB}
    set decision_pairs {{D1 D1B} {DPB DNB} {DN DP} {DPM DNM}}
    set pairs {{SUMP SUMN} {TOPP TOPN} {CSBP CSBN} {CRBP CRBN} {CXBP CXBN} {V1P V1N} {OIN OIP} {OOP OON} {AOP AON}}

    # Shield the top plates from the Cs bottom plates and the OTA inputs from the outputs
    # An OI line beside V1 or OO lies across Ci1 through the chopper. The array gives
    # Cs1 about 4 fF less bottom-to-top coupling than 53/4 times that of Cref1, so the
    # last 32 um of the shield beside TOP belong to CSB and make up the difference.
    set spur 32.0
    set channel [list {SUMP SUMN} {TOPP TOPN} [list [list VSS CSBP $spur] [list VSS CSBN $spur]] {CSBP CSBN} {CRBP CRBN} {CXBP CXBN} {V1P V1N} \
        {VSS VSS} {OIN OIP} {VSS VSS} {OOP OON} {AOP AON}]
    set lines [concat $clocks [nest $decision_pairs] VSS [nest $channel] {VSS VCM REFP REFN VDDA}]

    # Rows mirrored about the middle
    # Divide the top-plate, reset, chopper and settling switches with dummies
    # Their stubs run side by side through the channel, so without a quiet stub between
    # them TOP, SUM and OI couple to V1 and OO across Ci1.
    set groups {MD | MRF MSA MTP | MRS | MCI | MCO | MST |}
    set all_pairs [concat $pairs $decision_pairs]
    set nrow [concat {{DN1 nmos 1 0.45 VSS VSS VSS}} [mirror_row $rows(nmos) $all_pairs $groups {DNS nmos 1 0.45 VSS VSS VSS}] {{DN2 nmos 1 0.45 VSS VSS VSS}}]
    set prow [concat {{DP1 pmos 1 0.45 VDDA VDDA VDDA}} [mirror_row $rows(pmos) $all_pairs $groups {DPS pmos 1 0.45 VDDA VDDA VDDA}] {{DP2 pmos 1 0.45 VDDA VDDA VDDA}}]
    two_rows int1_sw $ports $lines $nrow $prow {}
}

# Integrator 1 capacitor array
# Units sit where their schematic names put them (XKIND_RrowCcolumn, row 0 at the
# bottom). A column is strapped on TopMetal1 and its bottom plates are joined on
# Metal5 into at most two runs, one leaving downwards and one upwards. Metal3 risers
# carry each exit under the dummy ring to Metal4 buses outside it, whose P and N
# halves share a line, so both sides see the same neighbours.
proc int1_cap {} {
    load int1_cap -force
    set pitch 6.5
    set gap 3.5
    set unit [cap_cell 5 5]
    set dummy [cap_cell 4 4]

    # Read the array from the schematic
    set rows 0
    set columns 0
    set netlist [open build/xschem/int1_cap.spice]
    while {[gets $netlist line] >= 0} {
        if {[regexp {^X(\w+)_R(\d+)C(\d+)\s+(\S+)\s+(\S+)\s+cap_cmim} $line -> kind row column top bottom]} {
            set slot($row,$column) [list $top $bottom]
            set rows [expr {max($rows, $row + 1)}]
            set columns [expr {max($columns, $column + 1)}]
        }
    }
    close $netlist

    set x0 [expr {6.0 + $pitch}]
    set y0 [expr {20.0 + $pitch + $gap}]
    set half [expr {$x0 + ($columns / 2.0 - 0.5) * $pitch}]
    set top_row [expr {$y0 + ($rows - 1) * $pitch}]
    set ring_low [expr {$y0 - $pitch - $gap}]
    set ring_high [expr {$top_row + $pitch + $gap}]
    set ring_left [expr {$x0 - $pitch}]
    set ring_right [expr {$x0 + $columns * $pitch}]

    # Draw the columns
    set exits {}
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x0 + $column * $pitch}]
        set side [expr {$x < $half ? 1 : -1}]
        set strap_net [lindex $slot(0,$column) 0]
        set run_net {}
        set bottom_run_end -1
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$y0 + $row * $pitch}]
            if {![info exists slot($row,$column)]} {
                # Fill an empty slot of an outer column with VSS metal joined to the ring
                if {$column != 0 && $column != $columns - 1} {
                    error "int1_cap: empty slot $row,$column is not beside the ring"
                }
                set x1 [expr {$column == 0 ? $x - 3.4 : $x - 2.8}]
                set x2 [expr {$column == 0 ? $x + 2.8 : $x + 3.4}]
                set below [expr {$row > 0 && ![info exists slot([expr {$row - 1}],$column)] ? 3.4 : 3.1}]
                rect metal5 $x1 [expr {$y - $below}] $x2 [expr {$y + 3.1}]
                set run_net {}
                continue
            }
            lassign $slot($row,$column) top bottom
            if {$top ne $bottom} {
                place C_R${row}_C$column $unit $x $y
                set joined [expr {$row > 0 && $bottom eq $run_net}]
                if {$joined} {
                    rect metal5 [expr {$x - 3.1}] [expr {$y - $pitch + 3.1}] [expr {$x + 3.1}] [expr {$y - 3.1}]
                }
                if {$bottom_run_end == $row - 1 && ($row == 0 || $joined)} {
                    set bottom_run_end $row
                }
                set run_net $bottom
            } else {
                # Short the dummy's plate to the strap above it
                place C_R${row}_C$column $dummy $x $y
                rect metal5 [expr {$x - 3.1}] [expr {$y - 3.1}] [expr {$x + 3.1}] [expr {$y + 3.1}]
                square via5 $x [expr {$y - 2.6}] 0.62
                set run_net {}
            }
        }
        rect metal6 [expr {$x - 2.3}] [expr {$y0 - 2.3}] [expr {$x + 2.3}] [expr {$top_row + 2.3}]

        # Leave downwards with the bottom run
        set bottom [lindex $slot(0,$column) 1]
        if {$bottom ne $strap_net} {
            set y [expr {$y0 - 4.6}]
            rect metal5 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y0 - 3.1}]
            square {via4 via3} $x $y 0.6
            lappend exits [list $bottom $x $y]
        }

        # Leave upwards with the strap and the top run
        set y [expr {$top_row + 4.7}]
        set xs [expr {$x - 1.5 * $side}]
        rect metal6 [expr {$xs - 0.82}] [expr {$top_row + 2.0}] [expr {$xs + 0.82}] [expr {$y + 0.82}]
        square {via5} $xs $y 1.3
        square {via4 via3} $xs $y 0.6
        lappend exits [list $strap_net $xs $y]
        set upper [lindex $slot([expr {$rows - 1}],$column) 1]
        if {$upper ne $strap_net && $bottom_run_end < $rows - 1} {
            set xr [expr {$x + 1.5 * $side}]
            rect metal5 [expr {$xr - 0.3}] [expr {$top_row + 3.1}] [expr {$xr + 0.3}] $y
            square {via4 via3} $xr $y 0.6
            lappend exits [list $upper $xr $y]
        }
    }

    # Ring of dummies on one Metal5 annulus, each shorted to it outside the ring
    foreach {x1 y1 x2 y2} [list \
            [expr {$ring_left - 5.1}] [expr {$ring_low - 3.1}] [expr {$ring_left + 3.1}] [expr {$ring_high + 3.1}] \
            [expr {$ring_right - 3.1}] [expr {$ring_low - 3.1}] [expr {$ring_right + 5.1}] [expr {$ring_high + 3.1}] \
            [expr {$ring_left - 5.1}] [expr {$ring_low - 5.1}] [expr {$ring_right + 5.1}] [expr {$ring_low + 3.1}] \
            [expr {$ring_left - 5.1}] [expr {$ring_high - 3.1}] [expr {$ring_right + 5.1}] [expr {$ring_high + 5.1}]] {
        rect metal5 $x1 $y1 $x2 $y2
    }
    set ring {}
    for {set column -1} {$column <= $columns} {incr column} {
        set x [expr {$x0 + $column * $pitch}]
        lappend ring [list $x $ring_low 0 -1] [list $x $ring_high 0 1]
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * $pitch}]
        lappend ring [list $ring_left $y -1 0] [list $ring_right $y 1 0]
    }
    set index 0
    foreach entry $ring {
        lassign $entry x y dx dy
        place D[incr index] $unit $x $y
        set xv [expr {$x + 4.1 * $dx}]
        set yv [expr {$y + 4.1 * $dy}]
        rect metal6 [expr {$x - 2.3}] [expr {$y - 2.3}] [expr {$x + 2.3}] [expr {$y + 2.3}]
        rect metal6 [expr {min($x, $xv) - 0.82}] [expr {min($y, $yv) - 0.82}] [expr {max($x, $xv) + 0.82}] [expr {max($y, $yv) + 0.82}]
        square via5 $xv $yv 0.62
    }

    # Buses outside the ring, P half on the left and N half on the right of each line
    set above {VSS TOP SUM VSS CRB VSS CXB VSS}
    set below {VSS CSB VSS V1 VSS}
    set line_pitch 1.2
    foreach names [list $above $below] direction {1 -1} {
        set edge [expr {$direction > 0 ? $ring_high + 5.1 : $ring_low - 5.1}]
        set index 0
        foreach name $names {
            set y [expr {$edge + $direction * (1.2 + $index * $line_pitch)}]
            if {$name eq "VSS"} {
                rect metal4 [expr {$ring_left - 0.15}] [expr {$y - 0.15}] [expr {$ring_right + 0.15}] [expr {$y + 0.15}]
            } else {
                set bus(${name}P) $y
                set bus(${name}N) $y
            }
            incr index
        }
        set outer($direction) [expr {$edge + $direction * (1.2 + ($index - 1) * $line_pitch)}]
    }

    # Tie the shield lines to the ring at both ends
    foreach x [list $ring_left $ring_right] {
        foreach direction {1 -1} ring_y [list $ring_high $ring_low] {
            rect metal4 [expr {$x - 0.15}] [expr {min($ring_y, $outer($direction)) - 0.15}] [expr {$x + 0.15}] [expr {max($ring_y, $outer($direction)) + 0.15}]
            square via4 $x $ring_y 0.6
        }
    }

    # Risers from the exits to their lines
    foreach exit $exits {
        lassign $exit net x y
        set yl $bus($net)
        rect metal3 [expr {$x - 0.15}] [expr {min($y, $yl)}] [expr {$x + 0.15}] [expr {max($y, $yl)}]
        square via3 $x $yl 0.3
        lappend span($net) $x
    }
    foreach net [array names span] {
        set xs [lsort -real $span($net)]
        set x1 [expr {[lindex $xs 0] - 0.5}]
        set x2 [expr {[lindex $xs end] + 0.5}]
        rect metal4 $x1 [expr {$bus($net) - 0.15}] $x2 [expr {$bus($net) + 0.15}]
        set port_x($net) [expr {[string index $net end] eq "P" ? $x1 + 0.2 : $x2 - 0.2}]
    }

    # Ports on the lines and the ring
    set index 1
    foreach net {TOPP TOPN CSBP CSBN CRBP CRBN CXBP CXBN SUMP SUMN V1P V1N VSS} {
        if {$net eq "VSS"} {
            box [expr {$ring_left - 4.0}]um ${y0}um [expr {$ring_left - 4.0}]um ${y0}um
            label $net c metal5
        } else {
            box $port_x($net)um $bus($net)um $port_x($net)um $bus($net)um
            label $net c metal4
        }
        port make $index
        incr index
    }

    select top cell
    gds write $::out/int1_cap.gds
}

# Draw every cell, and fail the run on any error
if {[catch {int_ota; int1_cap; int1_sw} message]} {
    puts stderr "int1: $message"
    exit 1
}
quit -noprompt
