#!/usr/bin/env tclsh
# usage: tclsh scripts/tt_table.tcl BENCH ...

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set status 0
set header_done 0
puts "## Rows at tt (extracted core)\n"
foreach bench $argv {
    set table build/signoff/vref.sim.$bench/spec/table.md
    if {![file exists $table]} {
        puts stderr "no table for bench $bench ($table)"
        set status 1
        continue
    }
    foreach line [split [string trim [read_file $table]] "\n"] {
        if {[string match "| Row |*" $line] || [string match "|---|*" $line]} {
            if {$header_done < 2} {
                puts $line
                incr header_done
            }
            continue
        }
        puts $line
    }
}

puts "\n## Figures printed at tt\n"
puts "| Bench | Run | Figure | Value |"
puts "|---|---|---|---|"
foreach bench $argv {
    set runs [lsort [glob -nocomplain -type d build/signoff/vref.sim.$bench/spec/$bench/*]]
    if {[llength $runs] == 0} {
        puts stderr "no runs for bench $bench"
        set status 1
    }
    foreach run $runs {
        set log ""
        foreach name {run.log command.log} {
            if {[file exists $run/$name]} { set log $run/$name }
        }
        if {$log eq ""} {
            puts stderr "no log in $run"
            set status 1
            continue
        }
        foreach line [split [read_file $log] "\n"] {
            if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
                puts "| $bench | [file tail $run] | $name | $value |"
            }
        }
    }
}
exit $status
