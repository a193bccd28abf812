# ngspice decks run in a chain

# Each deck runs in SIGNOFF_DIR behind its title line, with SIGNOFF_HEADER and SIGNOFF_NETLIST
# included and every "name = number" that the decks before it printed as a .param. The last line
# printed is the analysis time of all decks, which scripts/runtime.py reads as the run's time.

proc fail {message} {
    puts "chain: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
if {[llength $argv] == 0} { fail "no deck given" }

set figures [dict create]
set analysis 0.0
foreach deck $argv {
    if {[catch {open $deck} channel]} { fail "cannot read $deck" }
    set lines [split [read $channel] "\n"]
    close $channel

    # Title, the run's models and cells, the figures so far, then the deck's own lines
    set stem [file rootname [file tail $deck]]
    set written [file join $::env(SIGNOFF_DIR) $stem.sp]
    set out [open $written w]
    puts $out [lindex $lines 0]
    puts $out ".include $::env(SIGNOFF_HEADER)"
    puts $out ".include $::env(SIGNOFF_NETLIST)"
    dict for {name value} $figures { puts $out ".param $name=$value" }
    puts $out [join [lrange $lines 1 end] "\n"]
    close $out

    # Warnings go to their own file, so that none lands inside a figure's line
    set log [file join $::env(SIGNOFF_DIR) $stem.log]
    set errors [file join $::env(SIGNOFF_DIR) $stem.err]
    set status [catch {exec ngspice -b $written >$log 2>$errors} result]
    set channel [open $log]
    set text [read $channel]
    close $channel
    set channel [open $errors]
    set warnings [read $channel]
    close $channel
    puts -nonewline $text
    puts -nonewline $warnings
    if {$status} { fail "ngspice failed on $deck: $result" }
    foreach line [split $warnings "\n"] {
        if {[regexp -nocase {^\s*error\M} $line]} { fail "ngspice reported an error on $deck: $line" }
    }

    set printed 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error\M} $line]} { fail "ngspice reported an error on $deck: $line" }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
            incr printed
        }
        if {[regexp {^Total analysis time \(seconds\) = (\S+)} $line -> seconds]} {
            if {![string is double -strict $seconds]} { fail "unreadable analysis time on $deck: $line" }
            set last $seconds
        }
    }
    if {$printed == 0} { fail "$deck printed no figure" }
    if {[info exists last]} {
        set analysis [expr {$analysis + $last}]
        unset last
    }
}
puts "Total analysis time (seconds) = $analysis"
