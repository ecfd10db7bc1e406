# signoff stand-in for the study's runs

# Print the given log, leave the given values.csv in the run folder and exit with the given code
set out [lindex $argv [expr {[lsearch -exact $argv --out] + 1}]]
file mkdir [file join $out spec]
file copy -force $env(LSRCV_SIGNOFF_VALUES) [file join $out spec values.csv]
puts "signoff stand-in: [join $argv]"
set file [open $env(LSRCV_SIGNOFF_LOG) r]
puts -nonewline [read $file]
close $file
exit $env(LSRCV_SIGNOFF_EXIT)
