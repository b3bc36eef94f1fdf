# Shared procedures of the command benches (ramp, scurve): deck copies, ngspice runs, figures

namespace eval bench {
    variable root [pwd]
    variable run_dir
    variable who bench
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        bench::fail "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

proc bench::fail {message} {
    variable who
    puts stderr "$who: $message"
    exit 1
}

proc bench::init {name} {
    variable who $name
    variable run_dir [bench::env SIGNOFF_DIR]
}

proc bench::read_file {path} {
    if {[catch {open $path r} channel]} {
        bench::fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A test-case file of "name value ..." lines, numbers only, # for comments; every key named must be there
proc bench::read_settings {path keys} {
    variable root
    set settings [dict create]
    foreach line [split [bench::read_file [file join $root $path]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set values [lrange $line 1 end]
        if {[llength $values] == 0 || "0" in [lmap value $values {string is double -strict $value}]} {
            bench::fail "unreadable line in $path: $line"
        }
        dict set settings [lindex $line 0] $values
    }
    foreach key $keys {
        if {![dict exists $settings $key]} {
            bench::fail "$path has no $key"
        }
    }
    return $settings
}

# Copy a deck into the run folder with the corner's header and cells first. Relative .include files are
# copied too (with $ROOT filled in); edits is a list of {old new} string replacements applied to the copy
# of every file.
proc bench::write_deck {source name {edits {}}} {
    variable root
    variable run_dir
    set lines [split [bench::read_file [file join $root $source]] \n]
    set out [list [lindex $lines 0] ".include [bench::env SIGNOFF_HEADER]" ".include [bench::env SIGNOFF_NETLIST]"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> include] && [file pathtype $include] ne "absolute"} {
            set text [string map [list {$ROOT} $root] [bench::read_file [file join $root $include]]]
            foreach edit $edits {
                set text [string map $edit $text]
            }
            set copy [file join $run_dir [file tail $include]]
            bench::write_file $copy $text
            set line ".include $copy"
        }
        foreach edit $edits {
            set line [string map $edit $line]
        }
        lappend out [string map [list {$ROOT} $root] $line]
    }
    set path [file join $run_dir $name]
    bench::write_file $path "[join $out \n]\n"
    return $path
}

# Run ngspice in batch mode in the run folder; fail on a non-zero exit, an Error line or a failed analysis.
# Its messages go to LOG.err: written to the same file, a note could land inside a printed number.
proc bench::run {deck log} {
    variable run_dir
    set path [file join $run_dir $log]
    set status [catch {exec ngspice -b $deck > $path 2> $path.err} message options]
    set text [bench::read_file $path]
    set messages [bench::read_file $path.err]
    if {$status} {
        bench::fail "ngspice failed on $deck ([string trim $message]); see $path and $path.err"
    }
    foreach line [split "$text\n$messages" \n] {
        if {[regexp {^\s*Error} $line] || [string match "*failed!*" $line]} {
            bench::fail "$deck: [string trim $line]; see $path and $path.err"
        }
    }
    return $text
}

# Figures printed as "name = number", as a dict
proc bench::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc bench::figure {figures name what} {
    if {![dict exists $figures $name]} {
        bench::fail "the $what run printed no $name"
    }
    return [dict get $figures $name]
}
