# Shared procedures of the known-answer tests: a counted check, and whether a script fails with a message

set passed 0
set failed 0

# A condition that raises an error counts as a failure
proc check {name condition} {
    if {[catch {uplevel 1 [list expr $condition]} held]} {
        incr ::failed
        puts "FAIL: $name ($held)"
    } elseif {$held} {
        incr ::passed
        puts "PASS: $name"
    } else {
        incr ::failed
        puts "FAIL: $name"
    }
}

# True when the error message of script matches pattern
proc fails_with {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return 0
    }
    return [string match -nocase $pattern $message]
}
