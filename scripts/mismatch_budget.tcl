proc fail {message} {
    puts stderr "mismatch_budget: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
set config runs/mismatch_budget/budget.toml
set full_values build/signoff/citmora/spec/values.csv
set result [file join $root runs mismatch_budget result.txt]
set thresholds {m12 m4 p4 p12}
set corners {tt ss_cold}

# Each group keeps its mismatch; every other device of the listed cells gets
# mm_ok=0. The kit's own cells (clock driver, encoder) keep theirs in every run.
set groups {
    memory {mem_core cmfb_ota}
    copies {mem_copy}
    bank {thr_bank bias}
    comparators {comparator}
}
set cells {bias mem_core mem_copy cmfb_ota thr_bank comparator clock_driver}

proc read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Sigma rows of a values.csv: dict corner -> threshold -> sigma.
proc read_sigmas {path prefix} {
    global thresholds corners
    set sigmas [dict create]
    foreach line [split [read_file $path] \n] {
        if {[regexp "^${prefix}_(m12|m4|p4|p12),\"(\\w+), sigma of (\\d+) samples\",(\[-0-9.eE+\]+)," $line -> which corner count value]} {
            dict set sigmas $corner $which $value
            dict set sigmas $corner count $count
        }
    }
    foreach corner $corners {
        foreach which $thresholds {
            if {![dict exists $sigmas $corner $which]} {
                fail "$path has no sigma for ${prefix}_$which at $corner"
            }
        }
    }
    return $sigmas
}

proc rss {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value*$value}]
    }
    return [expr {sqrt($sum)}]
}

if {[lindex $argv 0] eq "--selftest"} {
    # 0.3, 0.4 and 1.2 add to 1.3 in quadrature, in either order.
    foreach order {{0.3 0.4 1.2} {1.2 0.4 0.3}} {
        if {abs([rss $order] - 1.3) > 1e-9} {
            fail "selftest: rss of $order is [rss $order], not 1.3"
        }
    }
    if {[catch {exec [info nameofexecutable] [info script] --values-only /nonexistent.csv} message] == 0} {
        fail "selftest: a missing values file did not fail"
    }
    puts "mismatch_budget selftest: rss and a missing values file behave"
    exit 0
}
if {[lindex $argv 0] eq "--values-only"} {
    read_sigmas [lindex $argv 1] mismatch
    exit 0
}

cd $root
if {![file exists $full_values]} {
    fail "no $full_values: run `signoff run signoff/citmora.toml` first, its 30 samples are the full run"
}
set full [read_sigmas $full_values mismatch]

# GROUP NETLISTS AND RUNS
set breakdown [dict create]
foreach {group members} $groups {
    set folder [file join build mismatch $group]
    file mkdir $folder
    foreach cell $cells {
        set text [read_file [file join build xschem $cell.spice]]
        if {$cell ni $members} {
            set text [regsub -all -line {^(X\S+\s.*\s(sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\s.*)$} $text {\1 mm_ok=0}]
        }
        set handle [open [file join $folder $cell.spice] w]
        puts -nonewline $handle $text
        close $handle
    }
    set out [file join build mismatch run_$group]
    puts "mismatch_budget: $group"
    if {[catch {exec signoff sim $config thresholds -D group=$group --out $out >& [file join build mismatch $group.log]}]} {
        fail "signoff sim failed for $group, see build/mismatch/$group.log"
    }
    dict set breakdown $group [read_sigmas [file join $out spec values.csv] sigma]
}

# RECORD
set lines [list "run [clock format [clock seconds] -format %Y-%m-%d -gmt 1], schematic, threshold sigma in uA"]
lappend lines "groups: [dict get $breakdown memory tt count] samples each, mm_ok=0 on every other listed cell; full: [dict get $full tt count] samples of signoff/citmora.toml"
foreach corner $corners {
    lappend lines "" "$corner\t[join $thresholds \t]"
    foreach group [dict keys $groups] {
        set row "$group"
        foreach which $thresholds {
            append row "\t[format %.3f [dict get $breakdown $group $corner $which]]"
        }
        lappend lines $row
    }
    set row "rss"
    set row_full "full"
    foreach which $thresholds {
        set parts {}
        foreach group [dict keys $groups] {
            lappend parts [dict get $breakdown $group $corner $which]
        }
        append row "\t[format %.3f [rss $parts]]"
        append row_full "\t[format %.3f [dict get $full $corner $which]]"
    }
    lappend lines $row $row_full
}
set handle [open $result w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
