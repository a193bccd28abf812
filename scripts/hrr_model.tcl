# Harmonic model of the signal path, fed by its own block runs

# Usage: tclsh scripts/hrr_model.tcl ?--fbb HZ? ?--flo HZ? ?--transistors? DECK...
# With --transistors the last deck's carrier is set against the model's.

proc fail {message} {
    puts "hrr_model: $message"
    exit 1
}

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts $output
        fail "[join [lrange $args 0 1]] failed"
    }
    puts $output
    return $output
}

# Read the options
set fbb 10e6
set flo 600e6
set transistors 0
set decks {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        --fbb { set fbb [lindex $argv [incr index]] }
        --flo { set flo [lindex $argv [incr index]] }
        --transistors { set transistors 1 }
        default { lappend decks $word }
    }
}
if {![llength $decks]} { fail "no deck given" }
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set dir $::env(SIGNOFF_DIR)

# Simulate the blocks. Each deck runs behind its title line with the run's models and cells; ngspice's
# warnings go to a file of their own, because on one stream they break the lines that the fit reads.
set logs {}
set analysis 0.0
foreach deck $decks {
    if {[catch {open $deck} channel]} { fail "cannot read $deck" }
    set lines [split [read $channel] "\n"]
    close $channel
    set stem [file rootname [file tail $deck]]
    set written [file join $dir $stem.sp]
    set out [open $written w]
    puts $out [lindex $lines 0]
    puts $out ".include $::env(SIGNOFF_HEADER)"
    puts $out ".include $::env(SIGNOFF_NETLIST)"
    puts $out [join [lrange $lines 1 end] "\n"]
    close $out

    puts "hrr_model: ngspice $deck"
    set log [file join $dir $stem.log]
    set warnings [file join $dir $stem.err]
    set status [catch {exec ngspice -b $written >$log 2>$warnings} result]
    foreach file [list $log $warnings] {
        set channel [open $file]
        set text [read $channel]
        close $channel
        foreach line [split $text "\n"] {
            if {[regexp -nocase {^\s*error\M} $line]} { fail "ngspice reported an error on $deck: $line" }
            if {[regexp {^Total analysis time \(seconds\) = (\S+)} $line -> seconds]} {
                puts "hrr_model: $stem took $seconds s"
                set analysis [expr {$analysis + $seconds}]
            }
        }
    }
    if {$status} { fail "ngspice failed on $deck: $result" }
    lappend logs $log
}

# Fit the model's parameters
puts "hrr_model: fitting"
set params [file join $dir choir_rf_params.svh]
run python3 scripts/hrr_fit.py --flo $flo --fbb $fbb --out $params {*}$logs

# Run the model
puts "hrr_model: model/choir_rf.sv in Icarus"
set binary [file join $dir choir_rf.vvp]
run iverilog -g2012 -I $dir -o $binary model/choir_rf.sv
set figures [run vvp -n $binary]
if {![regexp {model_fund_dbm = } $figures]} { fail "the model printed no carrier" }

# Set the transistors' carrier against the model's
if {$transistors} {
    set model [file join $dir choir_rf.txt]
    set channel [open $model w]
    puts $channel $figures
    close $channel
    run python3 scripts/agree_error.py --flo $flo --fbb $fbb --model $model [lindex $logs end]
}

# Analysis time of all decks, for the run-time table
puts "Total analysis time (seconds) = $analysis"
