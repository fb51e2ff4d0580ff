#!/usr/bin/env tclsh
# Transistor count per block

proc read_cells {files} {
    set cells [dict create]
    foreach file $files {
        set stream [open $file]
        set text [read $stream]
        close $stream

        # join continuation lines
        regsub -all {\n\+} $text " " text
        set current ""
        foreach line [split $text "\n"] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set words [regexp -all -inline {\S+} [lindex [split $line "\$;"] 0]]
            set head [string tolower [lindex $words 0]]
            if {$head eq ".subckt"} {
                set current [lindex $words 1]
                dict set cells $current {}
            } elseif {$head eq ".ends"} {
                set current ""
            } elseif {$current ne "" && [string match -nocase x* $head]} {
                # the model or subcircuit is the last word before the parameters
                set model ""
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    set model $word
                }
                dict lappend cells $current $model
            }
        }
    }
    return $cells
}

proc transistors {cells name {pattern sg13_*mos}} {
    if {[string match -nocase sg13_*mos $name]} { return [string match -nocase $pattern $name] }
    if {![dict exists $cells $name]} { return 0 }
    set total 0
    foreach child [dict get $cells $name] {
        incr total [transistors $cells $child $pattern]
    }
    return $total
}

set cells [read_cells [glob [file join [file dirname [info script]] .. cells *.spice]]]
set top [expr {$argc ? [lindex $argv 0] : "trident"}]

# count each instance of the top cell by its subcircuit, and its thin-oxide share
set blocks [dict create]
set thin [dict create]
foreach child [dict get $cells $top] {
    dict incr blocks $child [transistors $cells $child]
    dict incr thin $child [transistors $cells $child sg13_lv_*]
}
puts [format "%-12s %5s %10s" block all "thin oxide"]
dict for {block count} $blocks {
    if {$count} { puts [format "%-12s %5d %10d" $block $count [dict get $thin $block]] }
}
puts [format "%-12s %5d %10d" total [transistors $cells $top] [transistors $cells $top sg13_lv_*]]
