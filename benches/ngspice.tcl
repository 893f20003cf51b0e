# ngspice runs for the command benches: raise an error that says what went wrong.

# Runs deck in dir, writes its output to log_file and returns it.
proc ngspice_run {dir deck log_file} {
    set here [pwd]
    cd $dir
    set status 0
    if {[catch {exec ngspice -b $deck >& $log_file} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            cd $here
            error "ngspice did not start: $message"
        }
        set status [lindex $code 2]
    }
    cd $here
    set handle [open $log_file r]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y|simulation\(s\) aborted|Timestep too small|Could not find include file|interrupted due to error|Circuit not parsed|Unknown model type} $line]} {
            error "ngspice failed ([string trim $line]), see $log_file"
        }
    }
    if {$status != 0} {
        error "ngspice exited with status $status, see $log_file"
    }
    return $log
}
