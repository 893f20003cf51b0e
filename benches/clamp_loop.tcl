set root [file normalize [file join [file dirname [info script]] ..]]
set differences {0.3u 0.6u 1u 1.6u 3u 6u 12u}

proc fail {message} {
    puts "clamp_loop: $message"
    exit 1
}

foreach name {NETLIST HEADER DIR} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set; signoff runs this bench"
    }
}
set dir $::env(SIGNOFF_DIR)
if {[catch {open $::env(SIGNOFF_NETLIST) r} handle]} {
    fail "cannot read the netlist: $handle"
}
set text [read $handle]
close $handle

# OPENED COMPARATOR
# The schematic comparator, with the gate of clamp kp on its own port (opened) and a
# copy of kp on its driver (driven), so that the driver keeps its load.
if {![regexp -line {^\.subckt comparator vdd vss xp xn rst t vbn\s*\n((?:.*\n)*?)\.ends} $text -> body]} {
    fail "the netlist holds no schematic comparator with ports vdd vss xp xn rst t vbn"
}
set opened {}
set found 0
foreach line [split $body \n] {
    if {[regexp -nocase {^Xkp\s+xp\s+(\S+)\s+xn\s+(\S+)\s+(.*)$} $line -> gate bulk rest]} {
        incr found
        lappend opened "Xkp xp opened xn $bulk $rest" "Xkd vss $gate vss $bulk $rest" \
            "vprobe $gate driven 0"
    } else {
        lappend opened $line
    }
}
if {$found != 1} {
    fail "clamp kp (drain xp, source xn) appears $found times in the comparator"
}
set handle [open [file join $dir comparator_open.spice] w]
puts $handle ".subckt comparator_open vdd vss xp xn rst t vbn driven opened"
puts $handle [string trimright [join $opened \n]]
puts $handle ".ends"
close $handle

# ONE RUN A DIFFERENCE
set margins 0
foreach difference $differences {
    set deck [file join $dir clamp_$difference.sp]
    set handle [open $deck w]
    puts $handle "* clamp loop at a difference of $difference"
    puts $handle ".include \"$::env(SIGNOFF_HEADER)\""
    puts $handle ".include \"$::env(SIGNOFF_NETLIST)\""
    puts $handle ".include \"[file join $dir comparator_open.spice]\""
    puts $handle ".param dd=$difference"
    puts $handle ".include \"[file join $root benches clamp_loop.sp]\""
    puts $handle ".include \"[file join $root benches measure loop_gain.inc]\""
    puts $handle ".end"
    close $handle

    set log [file join $dir clamp_$difference.log]
    if {[catch {exec ngspice -b $deck >& $log} message options]
            && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        fail "ngspice did not start: $message"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    # The measure of the unity crossing fails where the clamp is open, which the
    # include reports as no crossing.
    if {[regexp -line {^(?!Error: measure).*(Error|simulation\(s\) aborted|Timestep too small|interrupted due to error|Unknown model type).*$} $output line]} {
        fail "ngspice failed at $difference ([string trim $line]), see $log"
    }

    # A difference where the clamp is still open has no unity crossing and no figure.
    foreach line [split $output \n] {
        if {[regexp {^cmfb: (unity gain at .*)$} $line -> said]
                || [regexp {^clamp: (pair difference .*)$} $line -> said]} {
            puts "clamp_loop: difference $difference, $said"
        }
        if {[regexp {^pm_deg = (\S+)$} $line -> value]} {
            puts "pm_deg = $value"
            incr margins
        }
    }
}
if {$margins == 0} {
    fail "the clamp closed its loop at no difference up to [lindex $differences end]"
}
