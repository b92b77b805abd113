namespace eval ibis {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # SWEEP SETTINGS
    variable corners {tt ss ff}          ;# typ, min and max columns, in that order
    variable gridLow -0.75               ;# V, -vdd at the highest supply
    variable gridStep 0.025
    variable gridPoints 91               ;# up to 2 vdd at the highest supply
    variable fixture 50.0
    variable inputEdge 8e-12             ;# 0-100 % at d, as the lane bench drives its clocks
    variable riseStart 20e-12
    variable fallStart 270e-12
    variable waveStep 0.5e-12
    variable wavePoints 301              ;# 150 ps from the input's mid-point
    variable compFrequency 1e9
    variable parallelDecks 2

    proc fail {message} {
        return -code error "ibis.tcl: $message"
    }

    proc read_file {path} {
        if {[catch {open $path r} handle]} {
            fail "cannot read $path"
        }
        set text [read $handle]
        close $handle
        return $text
    }

    proc write_file {path text} {
        file mkdir [file dirname $path]
        set handle [open $path w]
        fconfigure $handle -translation lf
        puts -nonewline $handle $text
        close $handle
    }

    # CORNERS FROM THE LOCKED LIMITS
    # Only the [[corner]] tables are read, one key a line.
    proc read_corners {path} {
        set found {}
        set inside 0
        foreach line [split [read_file $path] \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$inside} {
                    dict set found [dict get $current name] $current
                }
                set inside [expr {$line eq {[[corner]]}}]
                set current [dict create]
                continue
            }
            if {!$inside || ![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
                continue
            }
            if {$key eq "params"} {
                if {![regexp {^\{(.*)\}$} $value -> inner]} {
                    fail "$path: corner params '$value' is not an inline table"
                }
                foreach pair [split $inner ,] {
                    if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> name number] || ![string is double -strict $number]} {
                        fail "$path: corner parameter '[string trim $pair]' is not a number"
                    }
                    dict set current $name $number
                }
            } else {
                dict set current $key [string trim $value {"}]
            }
        }
        if {$inside} {
            dict set found [dict get $current name] $current
        }
        foreach name $::ibis::corners {
            if {![dict exists $found $name]} {
                fail "$path has no corner '$name'"
            }
            foreach key {process vdd temp rscale cscale cwire} {
                if {![dict exists $found $name $key]} {
                    fail "$path: corner '$name' has no $key"
                }
            }
            foreach key {vdd temp rscale cscale cwire} {
                if {![string is double -strict [dict get $found $name $key]]} {
                    fail "$path: corner '$name' $key is not a number"
                }
            }
        }
        return $found
    }

    # NETLIST FOR THE KIT
    # As signoff does: ASAP7 devices are OSDI N devices and take no w.
    proc kit_netlist {text} {
        set lines {}
        foreach line [split $text \n] {
            if {[regexp -nocase {^[mn]\S*\s} $line]} {
                set line [regsub -all {\s+w=\S+} "N[string range $line 1 end]" ""]
            }
            lappend lines $line
        }
        return [join $lines \n]
    }

    # ONE DECK A CORNER
    proc deck {corner values} {
        foreach name {gridLow gridStep gridPoints fixture inputEdge riseStart fallStart waveStep compFrequency} { variable $name }
        set gridHigh [expr {$gridLow + ($gridPoints - 1) * $gridStep}]
        set process [string toupper [dict get $values process]]
        set stop [expr {$fallStart + $inputEdge / 2 + $::ibis::wavePoints * $waveStep + 20e-12}]
        set period [expr {2 * $stop}]
        set high [expr {$fallStart - $riseStart - $inputEdge}]
        return "norvane txdrv IBIS sweeps at $corner
.include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_$process.pm
.option seed=1
.temp [dict get $values temp]
.param vdd=[dict get $values vdd]
.param rscale=[dict get $values rscale]
.param cscale=[dict get $values cscale]
.param cwire=[dict get $values cwire]
.include txdrv.spice
.include pad.spice

vsupply vdd 0 {vdd}
vlow dlow 0 0
vhigh dhigh 0 {vdd}

* PIN REFERENCED TO GROUND
vground gpin 0 0
vg_low gpin g_low 0
xg_low dlow g_low vdd 0 txdrv
xg_lowpad g_low vdd 0 pad
xg_pad gpin g_padvdd g_padvss pad
vg_padvdd g_padvdd vdd 0
vg_padvss g_padvss 0 0

* PIN REFERENCED TO VDD
vpower vdd ppin 0
vp_high ppin p_high 0
xp_high dhigh p_high vdd 0 txdrv
xp_highpad p_high vdd 0 pad
xp_pad ppin p_padvdd p_padvss pad
vp_padvdd p_padvdd vdd 0
vp_padvss p_padvss 0 0

* COMPONENT CAPACITANCE
vc_low c_low 0 dc 0 ac 1
xc_low dlow c_low vdd 0 txdrv
xc_lowpad c_low vdd 0 pad
vc_high c_high 0 dc {vdd} ac 1
xc_high dhigh c_high vdd 0 txdrv
xc_highpad c_high vdd 0 pad

* WAVEFORMS INTO THE FIXTURES
vedge edge_src 0 pulse(0 {vdd} [format %.4e $riseStart] [format %.4e $inputEdge] [format %.4e $inputEdge] [format %.4e $high] [format %.4e $period])
redge edge_src edge 50
xw_ground edge w_ground vdd 0 txdrv
xw_groundpad w_ground vdd 0 pad
rw_ground w_ground 0 $fixture
xw_power edge w_power vdd 0 txdrv
xw_powerpad w_power vdd 0 pad
rw_power w_power vdd $fixture

.control
set wr_singlescale
dc vground [format %.4f $gridLow] [format %.4f $gridHigh] [format %.4f $gridStep]
wrdata ground.txt i(vg_low) i(vg_padvdd) i(vg_padvss)
dc vpower [format %.4f $gridLow] [format %.4f $gridHigh] [format %.4f $gridStep]
wrdata power.txt i(vp_high) i(vp_padvdd) i(vp_padvss)
ac lin 1 [format %.4e $compFrequency] [format %.4e $compFrequency]
wrdata comp.txt i(vc_low) i(vc_high)
tran [format %.4e $waveStep] [format %.4e $stop] 0 [format %.4e [expr {$waveStep / 2}]]
linearize v(w_ground) v(w_power)
wrdata wave.txt v(w_ground) v(w_power)
.endc
.end
"
    }

    # RUN THE DECKS
    # At most parallelDecks ngspice runs at once, one thread each. The shell's
    # times builtin gives each run's CPU seconds.
    proc start_deck {corner} {
        set folder [file join $::ibis::work $corner]
        set script "cd [list $folder] && ngspice -b ibis.sp > ibis.log 2>&1; status=\$?; times; exit \$status"
        set channel [open |[list sh -c $script] r]
        fconfigure $channel -blocking 0
        set ::ibis::output($corner) ""
        fileevent $channel readable [list ::ibis::collect $channel $corner]
        dict set ::ibis::running $channel $corner
    }

    proc collect {channel corner} {
        append ::ibis::output($corner) [read $channel]
        if {![eof $channel]} return
        fconfigure $channel -blocking 1
        set ::ibis::status($corner) [catch {close $channel}]
        dict unset ::ibis::running $channel
        set ::ibis::finished 1
    }

    proc run_decks {corners} {
        set ::ibis::running [dict create]
        set queue $corners
        while {[llength $queue] > 0 || [dict size $::ibis::running] > 0} {
            while {[llength $queue] > 0 && [dict size $::ibis::running] < $::ibis::parallelDecks} {
                start_deck [lindex $queue 0]
                set queue [lrange $queue 1 end]
            }
            vwait ::ibis::finished
        }
        set total 0.0
        foreach corner $corners {
            set lines [split [string trim $::ibis::output($corner)] \n]
            if {![regexp {^\s*(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s\s*$} [lindex $lines end] -> um us sm ss]} {
                fail "no CPU times for the $corner deck"
            }
            set total [expr {$total + 60 * $um + $us + 60 * $sm + $ss}]
            check_log $corner
        }
        return $total
    }

    proc check_log {corner} {
        set folder [file join $::ibis::work $corner]
        set log [read_file [file join $folder ibis.log]]
        if {$::ibis::status($corner) || [regexp -nocase -line {^\s*error} $log] || [string match "*no simulations run*" $log]
                || [string match -nocase "*timestep too small*" $log]} {
            fail "ngspice failed at $corner, see [file join $folder ibis.log]"
        }
    }

    # OUTPUTS
    proc read_table {corner name columns rows} {
        set path [file join $::ibis::work $corner $name]
        if {![file exists $path] || [file size $path] == 0} {
            fail "ngspice wrote no $path"
        }
        set table {}
        foreach line [split [string trim [read_file $path]] \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $columns} {
                fail "$path: a row has [llength $fields] columns, not $columns"
            }
            foreach field $fields {
                if {![string is double -strict $field]} {
                    fail "$path: '$field' is not a number"
                }
            }
            lappend table $fields
        }
        if {$rows ne "" && [llength $table] != $rows} {
            fail "$path holds [llength $table] rows, not $rows"
        }
        return $table
    }

    proc grid_voltage {k} {
        return [expr {$::ibis::gridLow + $k * $::ibis::gridStep}]
    }

    # The clamps are the pad cell's current to each rail, and the pull-up and
    # pull-down tables are the driver's current with both taken out. The sense
    # sources on the pad cell's rails carry the current that leaves it.
    proc sweep_tables {corner} {
        set ground [read_table $corner ground.txt 4 $::ibis::gridPoints]
        set power [read_table $corner power.txt 4 $::ibis::gridPoints]
        set tables [dict create]
        for {set k 0} {$k < $::ibis::gridPoints} {incr k} {
            lassign [lindex $ground $k] v low toPower toGround
            if {abs($v - [grid_voltage $k]) > 1e-6} {
                fail "$corner ground sweep point $k is at $v V"
            }
            dict lappend tables pulldown [expr {$low - $toPower - $toGround}]
            dict lappend tables gnd_clamp $toGround
            lassign [lindex $power $k] v high toPower toGround
            if {abs($v - [grid_voltage $k]) > 1e-6} {
                fail "$corner power sweep point $k is at $v V"
            }
            dict lappend tables pullup [expr {$high - $toPower - $toGround}]
            dict lappend tables power_clamp $toPower
        }
        return $tables
    }

    # The source's branch current runs into the pad, so the pad's admittance is
    # the current per volt of the ac source.
    proc component_capacitance {corner} {
        set row [lindex [read_table $corner comp.txt 5 1] 0]
        lassign $row frequency lowReal lowImag highReal highImag
        set omega [expr {2 * 3.141592653589793 * $frequency}]
        set low [expr {-$lowImag / $omega}]
        set high [expr {-$highImag / $omega}]
        if {$low <= 0 || $high <= 0} {
            fail "$corner: C_comp is not positive ($low F low, $high F high)"
        }
        return [list [expr {($low + $high) / 2}] $low $high]
    }

    proc waveforms {corner} {
        foreach name {riseStart fallStart inputEdge waveStep wavePoints} { variable $name }
        set wave [read_table $corner wave.txt 3 ""]
        set result [dict create]
        foreach {edge start} [list rising [expr {$riseStart + $inputEdge / 2}] falling [expr {$fallStart + $inputEdge / 2}]] {
            set first [expr {int(round($start / $waveStep))}]
            if {$first + $wavePoints > [llength $wave]} {
                fail "$corner: the transient stops before the $edge window ends"
            }
            foreach k [list $first [expr {$first + $wavePoints - 1}]] {
                set t [lindex $wave $k 0]
                if {abs($t - $k * $waveStep) > 1e-15} {
                    fail "$corner: linearized sample $k is at $t s"
                }
            }
            foreach column {1 2} load {ground power} {
                set values {}
                for {set k 0} {$k < $wavePoints} {incr k} {
                    lappend values [lindex $wave [expr {$first + $k}] $column]
                }
                dict set result $edge $load $values
            }
        }
        return $result
    }

    # 20-80 % ramp into the fixture that opposes the edge: the rising edge with
    # the load to ground, the falling edge with the load to vdd.
    proc ramp {values} {
        set first [lindex $values 0]
        set last [lindex $values end]
        set low [expr {$first + 0.2 * ($last - $first)}]
        set high [expr {$first + 0.8 * ($last - $first)}]
        set times {}
        foreach level [list $low $high] {
            set found ""
            for {set k 1} {$k < [llength $values]} {incr k} {
                set a [lindex $values [expr {$k - 1}]]
                set b [lindex $values $k]
                if {($a - $level) * ($b - $level) <= 0 && $a != $b} {
                    set found [expr {($k - 1 + ($level - $a) / ($b - $a)) * $::ibis::waveStep}]
                    break
                }
            }
            if {$found eq ""} {
                fail "a waveform never crosses [format %.3f $level] V"
            }
            lappend times $found
        }
        return [list [expr {abs($high - $low)}] [expr {[lindex $times 1] - [lindex $times 0]}]]
    }

    # FILE
    proc number {value} {
        return [format %.4e $value]
    }

    proc columns {label values} {
        return [format "%-22s %12s %12s %12s" $label {*}[lmap value $values { number $value }]]
    }

    proc write_ibis {path data corners} {
        foreach name {gridPoints wavePoints waveStep fixture} { variable $name }
        set text {}
        lappend text "|" \
            "| norvane transmit driver, generated by scripts/ibis.tcl (make ibis) from ngspice" \
            "| sweeps of txdrv and pad at tt, ss and ff. Do not edit this file." \
            "|" \
            {[IBIS Ver]      5.0} \
            {[File Name]     norvane.ibs} \
            {[File Rev]      1.0} \
            {[Source]        ngspice 45 on the ASAP7 models, schematic netlists txdrv and pad, no layout} \
            {[Notes]         Columns: typ is tt (0.700 V, 25 C), min is ss (0.665 V, 100 C, R and C +15 %),} \
            {                max is ff (0.735 V, 0 C, R and C -15 %). Currents flow into the pin.} \
            {                The driver has no off state. Its pull-up and pull-down tables hold the whole} \
            {                driver current in each state, the off side's conduction beyond the rails} \
            {                included, because the slices share their series resistors and that current} \
            {                depends on the on side. The clamp tables are the pad cell's current to each} \
            {                rail. Its ESD is junction capacitance only, so they are near zero, and the} \
            {                pad's capacitance is part of C_comp.} \
            {[Disclaimer]    Pre-layout model from predictive device models, not from silicon.} \
            "|" \
            {[Component]     norvane_tx} \
            {[Manufacturer]  norvane} \
            {[Package]} \
            "| The microbump and its ESD are inside the pad cell, so they are in C_comp. The" \
            "| interposer trace is the channel. No package element is left between die pad and" \
            "| bump, hence zero." \
            "| variable       typ          min          max" \
            "R_pkg            0.0000e+00   0.0000e+00   0.0000e+00" \
            "L_pkg            0.0000e+00   0.0000e+00   0.0000e+00" \
            "C_pkg            0.0000e+00   0.0000e+00   0.0000e+00" \
            "|" \
            {[Pin]  signal_name  model_name} \
            "tx     tx           txdrv" \
            "vdd    vdd_drv      POWER" \
            "vss    vss          GND" \
            "|" \
            {[Model]         txdrv} \
            "Model_type      Output" \
            "Vmeas           [number [expr {[dict get $data tt vdd] / 2}]]" \
            "Cref            0.0000e+00" \
            "Rref            [number $fixture]" \
            "Vref            0.0000e+00"
        lappend text "| C_comp: mean of the pad admittance at [format %.0f [expr {$::ibis::compFrequency / 1e9}]] GHz with the driver held low and high"
        lappend text [columns C_comp [lmap corner $corners { dict get $data $corner ccomp }]]
        lappend text "|" {[Model Spec]} "| subparameter          typ          min          max"
        lappend text [columns Vmeas [lmap corner $corners { expr {[dict get $data $corner vdd] / 2} }]]
        lappend text "|" "[format %-22s {[Temperature Range]}] [join [lmap corner $corners { format %12.1f [dict get $data $corner temp] }] { }]"
        lappend text "[format %-22s {[Voltage Range]}] [join [lmap corner $corners { format %12.4f [dict get $data $corner vdd] }] { }]"

        foreach keyword {Pulldown Pullup {GND Clamp} {POWER Clamp}} key {pulldown pullup gnd_clamp power_clamp} {
            lappend text "|" "\[$keyword\]"
            if {$key in {pullup power_clamp}} {
                lappend text "| voltage is vdd minus the pin voltage"
            }
            lappend text "| voltage                I(typ)       I(min)       I(max)"
            for {set k 0} {$k < $gridPoints} {incr k} {
                lappend text [columns [number [grid_voltage $k]] [lmap corner $corners { lindex [dict get $data $corner $key] $k }]]
            }
        }

        lappend text "|" {[Ramp]} "| variable       typ                      min                      max"
        foreach edge {rising falling} load {ground power} label {dV/dt_r dV/dt_f} {
            set cells {}
            foreach corner $corners {
                lassign [ramp [dict get $data $corner waves $edge $load]] dv dt
                lappend cells [format %-24s "[number $dv]/[number $dt]"]
            }
            lappend text [string trimright "[format %-16s $label] [join $cells { }]"]
        }
        lappend text "R_load = [number $fixture]"

        foreach edge {rising falling} keyword {{Rising Waveform} {Falling Waveform}} {
            foreach load {ground power} {
                lappend text "|" "\[$keyword\]" "R_fixture = [number $fixture]"
                if {$load eq "ground"} {
                    lappend text "V_fixture = [number 0]" "V_fixture_min = [number 0]" "V_fixture_max = [number 0]"
                } else {
                    lappend text "V_fixture = [number [dict get $data tt vdd]]" \
                        "V_fixture_min = [number [dict get $data ss vdd]]" \
                        "V_fixture_max = [number [dict get $data ff vdd]]"
                }
                lappend text "| time from the mid-point of the input edge" \
                    "| time                   V(typ)       V(min)       V(max)"
                for {set k 0} {$k < $wavePoints} {incr k} {
                    lappend text [columns [number [expr {$k * $waveStep}]] \
                        [lmap corner $corners { lindex [dict get $data $corner waves $edge $load] $k }]]
                }
            }
        }
        lappend text "|" {[End]}
        write_file $path [join $text \n]\n
    }

    # MAIN
    proc main {target} {
        global env
        foreach name {root corners work} { variable $name }
        if {![info exists env(PDK_ROOT)]} {
            fail "PDK_ROOT is not set"
        }
        foreach process {TT SS FF} {
            if {![file exists [file join $env(PDK_ROOT) asap7 models ngspice 7nm_$process.pm]]} {
                fail "no ASAP7 model file 7nm_$process.pm under $env(PDK_ROOT)"
            }
        }
        set osdi [file join $env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]
        if {![file exists $osdi]} {
            fail "no $osdi"
        }
        set netlists [file join $root build netlist]
        foreach cell {txdrv pad} {
            if {![file exists [file join $netlists $cell.spice]]} {
                fail "no [file join $netlists $cell.spice] (make netlists writes it)"
            }
        }
        set cornerValues [read_corners [file join $root signoff lane.limits.toml]]

        set work [file join [file dirname [file normalize $target]] work]
        set txdrv [kit_netlist [read_file [file join $netlists txdrv.spice]]]
        set pad [kit_netlist [read_file [file join $netlists pad.spice]]]
        foreach corner $corners {
            set folder [file join $work $corner]
            file delete -force $folder
            file mkdir $folder
            write_file [file join $folder .spiceinit] \
                "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi $osdi\n"
            write_file [file join $folder txdrv.spice] $txdrv
            write_file [file join $folder pad.spice] $pad
            write_file [file join $folder ibis.sp] [deck $corner [dict get $cornerValues $corner]]
        }
        set cpu [run_decks $corners]

        set data [dict create]
        foreach corner $corners {
            set values [dict get $cornerValues $corner]
            dict set data $corner [sweep_tables $corner]
            lassign [component_capacitance $corner] ccomp low high
            dict set data $corner ccomp $ccomp
            dict set data $corner vdd [dict get $values vdd]
            dict set data $corner temp [dict get $values temp]
            dict set data $corner waves [waveforms $corner]
            puts [format "%s: C_comp %.1f fF (low %.1f, high %.1f)" $corner [expr {$ccomp * 1e15}] [expr {$low * 1e15}] [expr {$high * 1e15}]]
        }
        write_ibis $target $data $corners
        puts [format "wrote %s, ngspice CPU %.1f s" $target $cpu]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "usage: tclsh scripts/ibis.tcl OUTPUT.ibs"
        exit 2
    }
    # An error inside a channel handler would otherwise leave vwait waiting.
    interp bgerror {} [list apply {{message options} {
        puts stderr "ibis.tcl: $message"
        exit 1
    }}]
    if {[catch {ibis::main [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
