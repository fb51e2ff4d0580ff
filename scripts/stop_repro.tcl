# Flip-flop stop reproducer

# One hv_dff toggles on the 6 MHz clock through 50 Ohm, in twelve runs whose clocks are shifted by
# 37 ns. The runs take the kit's card as shipped, then a diagnostic copy of it in the run folder
# with the junction resistors rjunso and rjundo at zero (never for sign-off), then the card as
# shipped with chgtol 1e-15 (doc/simulation.rst).

set shifts 12
set shift_ns 37
set settings [list shipped "" no_junction_r "" chgtol_1e-15 "chgtol=1e-15"]

# Write one deck that runs every clock shift in turn
proc write_deck {path header netlist edge options} {
    global shifts shift_ns
    set stream [open $path w]
    puts $stream "* flip-flop stop reproducer"
    puts $stream ".include $header"
    puts $stream ".include $netlist"
    puts $stream ".param delay=0 edge=$edge"
    puts $stream "VDD vdda 0 {vdd}"
    puts $stream "VCLK clk_src 0 pulse(0 {vdd} {delay} {edge} {edge} {83.333n-edge} 166.667n)"
    puts $stream "RCLK clk_src clk 50"
    puts $stream "XFF qb clk q qb vdda 0 hv_dff"
    puts $stream "CQ q 0 10f"
    puts $stream ".option reltol=2e-3 klu $options"
    puts $stream ".control"
    for {set index 0} {$index < $shifts} {incr index} {
        puts $stream "alterparam delay=[expr {$index * $shift_ns}]n"
        puts $stream "reset"
        puts $stream "echo repro_start $index"
        puts $stream "tran 5n 20u"
        puts $stream "rusage tranpoints"
        puts $stream "echo repro_end $index"
    }
    puts $stream ".endc"
    puts $stream ".end"
    close $stream
}

# Copy the kit's models with the hv junction resistors at zero, and a header that loads the copy
proc diagnostic_header {folder header} {
    global env
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set copy [file join $folder models_no_junction_r]
    file delete -force $copy
    file copy $kit $copy
    set parameters [file join $copy sg13g2_moshv_parm.lib]
    set stream [open $parameters]
    set text [read $stream]
    close $stream
    set count [regsub -all {(rjun[sd]o\s*=\s*)'5000\.0 \* l/w'} $text {\1'0.0'} text]
    if {$count != 4} {
        error "$parameters: $count plain rjunso and rjundo entries where 4 were expected"
    }
    set stream [open $parameters w]
    puts -nonewline $stream $text
    close $stream
    # Point every include of the copy at the copy, since ngspice searches the kit's folder first
    foreach library [glob -directory $copy *.lib] {
        set stream [open $library]
        set text [read $stream]
        close $stream
        regsub -all -line {^(\s*\.include\s+)([^/\s]\S*)} $text "\\1$copy/\\2" text
        set stream [open $library w]
        puts -nonewline $stream $text
        close $stream
    }

    set stream [open $header]
    set text [read $stream]
    close $stream
    if {[regsub -all "\\S*/cornerMOShv\\.lib" $text [file join $copy cornerMOShv.lib] text] != 1} {
        error "$header: no single line loads cornerMOShv.lib"
    }
    set path [file join $folder header_no_junction_r.spice]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# Count the runs of a log that stopped, and the time points of those that ended
proc read_log {path} {
    global shifts
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set stops 0
    set points 0
    set ended 0
    for {set index 0} {$index < $shifts} {incr index} {
        if {![regexp "repro_start $index\n(.*?)repro_end $index\n" $text -> body]} {
            error "$path: run $index has no start and end marks"
        }
        if {[string match -nocase "*timestep too small*" $body]} {
            incr stops
        } elseif {[regexp {Transient timepoints\s*=\s*(\d+)} $body -> count]} {
            incr points $count
            incr ended
        } else {
            error "$path: run $index neither stopped nor printed its time points"
        }
    }
    return [list $stops $ended $points]
}

proc main {} {
    global env shifts settings
    foreach name {DIR HEADER NETLIST CORNER} {
        if {![info exists env(SIGNOFF_$name)]} {
            puts stderr "error: SIGNOFF_$name is not set"
            exit 1
        }
    }
    set headers [dict create shipped $env(SIGNOFF_HEADER) chgtol_1e-15 $env(SIGNOFF_HEADER)]
    dict set headers no_junction_r [diagnostic_header $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER)]
    foreach {edge label} {2n 2ns 5n 5ns} {
        foreach {setting options} $settings {
            set deck [file join $env(SIGNOFF_DIR) repro_${label}_$setting.sp]
            set log [file rootname $deck].log
            write_deck $deck [dict get $headers $setting] $env(SIGNOFF_NETLIST) $edge $options
            puts "running $shifts clock shifts, $label edges, $setting"
            flush stdout
            catch {exec ngspice -b $deck > $log 2>@1}
            lassign [read_log $log] stops ended points
            puts "stops_${label}_$setting = $stops"
            if {$ended > 0} {
                puts "points_${label}_$setting = [expr {$points / $ended}]"
            }
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch main message]} {
        puts stderr "error: $message"
        exit 1
    }
}
