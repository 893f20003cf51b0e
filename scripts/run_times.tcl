set usage "usage: tclsh scripts/run_times.tcl ?FOLDER ...? | --selftest"

proc fail {message} {
    puts stderr "run_times: $message"
    exit 1
}

# Every command signoff ran leaves NAME.log.cmd as it starts and NAME.log as it ends.
proc command_logs {folder} {
    set logs {}
    foreach path [glob -nocomplain -directory $folder -types f *.log.cmd] {
        lappend logs [string range $path 0 end-4]
    }
    foreach sub [glob -nocomplain -directory $folder -types d *] {
        lappend logs {*}[command_logs $sub]
    }
    return $logs
}

# The group of a log, by its place under one configuration's output folder: a bench,
# a planted fault, or the layout checks. A fault's own run.log spans the runs nested
# under it, which are counted themselves, so it returns {}.
proc group_of {relative} {
    set parts [file split $relative]
    if {[lindex $parts 0] eq "spec" && [llength $parts] == 4} {
        return [lindex $parts 1]
    }
    if {[lindex $parts 0] eq "faults" && [llength $parts] >= 3} {
        if {[llength $parts] == 3 && [lindex $parts 2] eq "run.log"} {
            return {}
        }
        return "fault [lindex $parts 1]"
    }
    return layout
}

# dict group -> {runs seconds} for one configuration's output folder.
proc folder_times {folder} {
    set logs [command_logs $folder]
    if {[llength $logs] == 0} {
        error "no command log under $folder"
    }
    set times [dict create]
    foreach log $logs {
        set relative [string range $log [string length $folder]+1 end]
        set group [group_of $relative]
        if {$group eq ""} {
            continue
        }
        if {![file exists $log]} {
            error "$relative.cmd has no $relative, so that command did not end"
        }
        set seconds [expr {[file mtime $log] - [file mtime $log.cmd]}]
        if {$seconds < 0} {
            error "$relative is older than its command"
        }
        lassign [expr {[dict exists $times $group] ? [dict get $times $group] : {0 0}}] runs total
        dict set times $group [list [incr runs] [expr {$total + $seconds}]]
    }
    return $times
}

# Rows {config group runs seconds}, longest first.
proc table_rows {folders} {
    set rows {}
    foreach folder $folders {
        set config [file tail $folder]
        dict for {group value} [folder_times $folder] {
            lappend rows [list $config $group {*}$value]
        }
    }
    return [lsort -integer -decreasing -index 3 $rows]
}

proc print_table {rows} {
    puts "| Configuration | Group | Runs | Seconds |"
    puts "|---|---|---|---|"
    set total 0
    foreach row $rows {
        lassign $row config group runs seconds
        puts "| $config | $group | $runs | $seconds |"
        incr total $seconds
    }
    puts "| all | | | $total |"
}

# SELFTEST
proc touch_pair {folder name start seconds} {
    file mkdir $folder
    close [open [file join $folder $name.log.cmd] w]
    file mtime [file join $folder $name.log.cmd] $start
    if {$seconds ne ""} {
        close [open [file join $folder $name.log] w]
        file mtime [file join $folder $name.log] [expr {$start + $seconds}]
    }
}

proc selftest {} {
    set base [file join [pwd] build run_times_selftest]
    file delete -force $base
    set start 1800000000

    # Known sums, with the shorter bench's runs written first and then last.
    foreach {order short long} {first slow_second fast_first last fast_first slow_second} {
        set folder [file join $base $order citmora]
        touch_pair [file join $folder spec $short tt] run $start 40
        touch_pair [file join $folder spec $short ss_hot] run $start 60
        touch_pair [file join $folder spec $long tt] run $start 250
        touch_pair [file join $folder faults bubble] build $start 7
        touch_pair [file join $folder faults bubble] run $start 500
        touch_pair [file join $folder faults bubble run spec $short tt] run $start 30
        touch_pair [file join $folder drc] drc $start 5
        set rows [table_rows [list $folder]]
        set expected [list [list citmora $long 1 250] [list citmora $short 2 100] \
            [list citmora "fault bubble" 2 37] [list citmora layout 1 5]]
        if {$rows ne $expected} {
            fail "selftest ($order): rows $rows, expected $expected"
        }
    }

    # A command that never ended, a log older than its command, no logs at all.
    touch_pair [file join $base unended citmora spec steps tt] run $start ""
    touch_pair [file join $base backwards citmora spec steps tt] run $start -3
    file mkdir [file join $base empty citmora spec]
    foreach {name text} {unended "did not end" backwards "older than" empty "no command log"} {
        if {![catch {table_rows [list [file join $base $name citmora]]} message]} {
            fail "selftest: the $name case was accepted"
        }
        if {[string first $text $message] < 0} {
            fail "selftest: the $name case said \"$message\""
        }
    }
    file delete -force $base
    puts "run_times selftest: known sums in both orders, unended, backwards and empty runs refused"
}

# MAIN
if {[lindex $argv 0] eq "--selftest"} {
    if {[llength $argv] != 1} {
        fail $usage
    }
    selftest
    exit 0
}
foreach arg $argv {
    if {[string match -* $arg]} {
        fail $usage
    }
}
set folders $argv
if {[llength $folders] == 0} {
    set folders [lsort [glob -nocomplain -types d build/signoff/*]]
    if {[llength $folders] == 0} {
        fail "no folder under build/signoff; run signoff first"
    }
}
if {[catch {table_rows $folders} rows]} {
    fail $rows
}
print_table $rows
