package require tcltest 2.5

set testsDirectory [file dirname [file normalize [info script]]]
tcltest::configure -testdir $testsDirectory -file *.test {*}$argv

# An empty folder must not pass as a clean run.
if {[llength [glob -nocomplain -directory $testsDirectory *.test]] == 0} {
    puts stderr "no test files in $testsDirectory"
    exit 1
}

# runAllTests returns 1 when a test fails or a test file exits with an error.
exit [tcltest::runAllTests]
