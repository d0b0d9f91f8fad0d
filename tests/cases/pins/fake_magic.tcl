# Stand-in for Magic that spoils a real run's output

lassign $argv mode
set command [lrange $argv 1 end]

# Print far more lines than any run would
if {$mode eq "flood"} {
    for {set i 0} {$i < 100000} {incr i} {
        puts "chatter $i"
    }
    exit 0
}

set code [catch {exec {*}$command </dev/null 2>@1} output]
set lines [split $output \n]
set first [lsearch -glob $lines RESULT*]
switch -- $mode {
    no_done {
        set lines [lsearch -all -inline -not -exact $lines DONE]
    }
    unparsed {
        lset lines $first [string map {" expected 0" ""} [lindex $lines $first]]
    }
    dropped {
        set lines [lreplace $lines $first $first]
    }
    status {
        set code 2
    }
    default {
        puts "fake_magic: unknown mode '$mode'"
        exit 1
    }
}
puts [join $lines \n]
exit $code
