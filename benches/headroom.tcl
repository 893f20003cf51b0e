set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches ngspice.tcl]

# DRAWN CELL
# Devices of comparison_cell by schematic name, kind, drain, gate and source. A net inside
# a subcell is written as in the schematic (xcmfb/tail), and the extraction names it xcmfb_tail.
set drawn {
    xmem.xmp  nmos iinp       gp    vss
    xmem.xmn  nmos iinn       gn    vss
    xmem.xjfp pmos iinp       vbp   vdd
    xmem.xjfn pmos iinn       vbp   vdd
    xmem.xjsp pmos iinp       vcmfb vdd
    xmem.xjsn pmos iinn       vcmfb vdd
    xcmfb.xmt nmos xcmfb/tail vbn   vss
    xcopy.xcp nmos xcopy/cp   gp    vss
    xcopy.xcn nmos xcopy/cn   gn    vss
    xcopy.xkp nmos xp         vbnc  xcopy/cp
    xcopy.xkn nmos xn         vbnc  xcopy/cn
}
set cell_path xq.xcell

# The latch tail xt is left out. It feeds only the latch, and once the latch has
# resolved no branch above it conducts, so it sits at zero current and zero Vds by
# design.

# SCHEMATIC PARTS
set schematic_nmos {}
foreach copy {xcopy1 xcopy2 xcopy3 xcopycm} {
    foreach device {xcp xcn xkp xkn} {
        lappend schematic_nmos xq.$copy.$device
    }
}
foreach device {xdd xdp0 xdp1 xdn2 xdn3} {
    lappend schematic_nmos xq.xbank.$device
}
foreach device {xmrep xmbn2 xmbc2 xmbp1} {
    lappend schematic_nmos xq.xbias.$device
}
set schematic_pmos {}
foreach device {xmcm xmcmc xdr} {
    lappend schematic_pmos xq.xbank.$device
}
foreach index {0 1 2 3} {
    foreach device {xup xun xcp xcn} {
        lappend schematic_pmos xq.xbank.$device$index
    }
}
foreach device {xdn0 xdn1 xdp2 xdp3} {
    lappend schematic_pmos xq.xbank.$device
}
foreach device {xmr xmj xmbn1 xmbc1 xmbp2} {
    lappend schematic_pmos xq.xbias.$device
}

proc fail {message} {
    puts "headroom: $message"
    exit 1
}

# NETLIST READING
# Each line as a list of words, continuations joined, comments dropped, key=value kept whole.
proc spice_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [regsub {\s\$(\s.*)?$|;.*} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} [string trimleft $line +] =]]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines]} {
                lset lines end [list {*}[lindex $lines end] {*}$words]
            }
            continue
        }
        lappend lines $words
    }
    return $lines
}

# {1 body} for the first .subckt NAME, as ngspice keeps the first; {0 {}} when there is none.
proc subckt_body {lines name} {
    set inside 0
    set body {}
    foreach words $lines {
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            return [list 1 $body]
        } elseif {$inside} {
            lappend body $words
        }
    }
    if {$inside} {
        error ".subckt $name has no .ends"
    }
    return {0 {}}
}

# The MOS devices of a flat body, each as {instance kind drain gate source bulk l}.
# With rc extraction a net's other pieces are NET__n, so the suffix is dropped.
proc mos_devices {body} {
    set devices {}
    foreach words $body {
        set instance [string tolower [lindex $words 0]]
        set nodes {}
        set length ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                if {[string tolower $key] eq "l"} {
                    set length [string tolower $value]
                }
            } else {
                lappend nodes [regsub {__\w+$} [string tolower $word] {}]
            }
        }
        switch -- [lindex $nodes end] {
            sg13_lv_nmos { set kind nmos }
            sg13_lv_pmos { set kind pmos }
            default { continue }
        }
        if {[llength $nodes] != 5 || $length eq ""} {
            error "the device line of $instance is not a MOS with four nodes and an l: [join $words]"
        }
        lappend devices [list $instance $kind {*}[lrange $nodes 0 3] $length]
    }
    return $devices
}

# Instances of each drawn device, by schematic name. Parallel devices of one length are
# the fingers of one device, as LVS merges them; devices that differ leave it unknown.
proc find_drawn {devices drawn} {
    set found [dict create]
    foreach {name kind drain gate source} $drawn {
        lassign [string map {/ _} [list $drain $gate $source]] drain gate source
        set groups [dict create]
        foreach device $devices {
            lassign $device instance device_kind device_drain device_gate device_source bulk length
            if {$device_kind ne $kind || $device_gate ne $gate} {
                continue
            }
            if {!($device_drain eq $drain && $device_source eq $source)
                    && !($device_drain eq $source && $device_source eq $drain)} {
                continue
            }
            dict lappend groups "l=$length, bulk $bulk" $instance
        }
        set nets "drain $drain, gate $gate and source $source"
        set count [dict size $groups]
        if {$count == 0} {
            error "no [string toupper $kind] with $nets in the drawn comparison_cell, where the schematic has $name"
        }
        if {$count > 1} {
            error "$count unlike [string toupper $kind] devices have $nets ([join [dict keys $groups] {; }]),\
                where the schematic has one, $name"
        }
        dict set found $name [lindex [dict values $groups] 0]
    }
    return $found
}

# ENVIRONMENT
set devices_only [expr {[lindex $argv 0] eq "--devices"}]
foreach name {NETLIST HEADER DIR} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set; signoff runs this bench"
    }
}
set netlist $::env(SIGNOFF_NETLIST)
set header $::env(SIGNOFF_HEADER)
set dir $::env(SIGNOFF_DIR)

# DRAWN OR SCHEMATIC
# ngspice keeps the first definition of a subcircuit, and the netlist is included before
# the bench, so a comparison_cell there is the one simulated. Without one, the bench's
# own include brings the schematic.
if {[catch {
    set lines [spice_lines $netlist]
    lassign [subckt_body $lines comparison_cell] defined body
    set devices [mos_devices $body]
} message]} {
    fail "cannot read $netlist: $message"
}
set hierarchical 0
foreach words $body {
    if {[lsearch -exact -nocase $words mem_core] > 0} {
        set hierarchical 1
    }
}
if {!$defined || $hierarchical} {
    set mode schematic
    set found [dict create]
    foreach {name kind drain gate source} $drawn {
        dict set found $name [list $name]
    }
} elseif {[llength $devices]} {
    set mode drawn
    if {[catch {find_drawn $devices $drawn} found]} {
        fail $found
    }
} else {
    fail "comparison_cell in $netlist holds neither MOS devices nor mem_core"
}

set nmos_devices {}
set pmos_devices {}
set schematic_name [dict create]
foreach {name kind drain gate source} $drawn {
    set paths [lmap instance [dict get $found $name] {string cat $cell_path . $instance}]
    foreach path $paths {
        lappend ${kind}_devices $path
        dict set schematic_name $path $name
    }
    if {$devices_only} {
        puts "$name [join $paths]"
    }
}
if {$devices_only} {
    exit 0
}
lappend nmos_devices {*}$schematic_nmos
lappend pmos_devices {*}$schematic_pmos

# DECK
set vectors {}
foreach kind {nmos pmos} {
    foreach path [set ${kind}_devices] {
        lappend vectors @n.$path.nsg13_lv_$kind\[vds\] @n.$path.nsg13_lv_$kind\[vdss\]
    }
}
set deck [file join $dir headroom.sp]
set handle [open $deck w]
puts $handle "* headroom, comparison_cell $mode"
puts $handle ".include \"$header\""
puts $handle ".include \"$netlist\""
puts $handle ".control"
puts $handle "set num_threads=1"
for {set index 0} {$index < [llength $vectors]} {incr index 4} {
    puts $handle "save [join [lrange $vectors $index $index+3]]"
}
puts $handle "set nmos_devices = ( $nmos_devices )"
puts $handle "set pmos_devices = ( $pmos_devices )"
puts $handle ".endc"
puts $handle ".include \"[file join $root benches headroom.sp]\""
puts $handle ".include \"[file join $root benches measure headroom.inc]\""
puts $handle ".end"
close $handle

# RUN
set log_file [file join $dir headroom.log]
if {[catch {ngspice_run $dir $deck $log_file} log]} {
    fail $log
}

# RESULT
if {[string first "a margin could not be read" $log] >= 0} {
    fail "a margin could not be read, see $log_file"
}
set margins [regexp -all -inline -line {^"?margin_mv = (\S+?)"?$} $log]
set margin [lindex $margins 1]
if {[llength $margins] != 2 || ![string is double -strict $margin] || $margin != $margin || abs($margin) > 1e300} {
    fail "ngspice printed no single margin_mv, see $log_file"
}
if {![regexp -line {least margin at (\S+) at (\S+) s} $log -> worst time]} {
    fail "ngspice named no device with the least margin, see $log_file"
}
if {[dict exists $schematic_name $worst] && $mode eq "drawn"} {
    set worst "$worst ([dict get $schematic_name $worst])"
}
puts "headroom: comparison_cell $mode, least margin at $worst at $time s"
puts "margin_mv = $margin"
