namespace eval tool {}

# a non-zero exit or a signal is an error
proc tool::run {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code in {CHILDSTATUS CHILDKILLED POSIX}} {
            error "[file tail [lindex $args 0]] failed: [string trim $output]"
        }
    }
    return $output
}
