# Sign-off configuration

package require json

namespace eval config {
    variable script [file join [file dirname [file normalize [info script]]] config.py]
}

proc config::python {} {
    global env
    if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
        return $env(PYTHON_EXE)
    }
    return /opt/eda/bin/python3
}

# Read a configuration and its includes, merged
#
# JSON true and false come back as the strings "true" and "false". Test them with
# string is true or in expr rather than against 1 and 0.
proc config::load {path} {
    variable script
    set python [python]

    # Run the reader with its messages kept apart from the JSON
    set channel [file tempfile messages]
    close $channel
    set status [catch {exec $python $script $path 2> $messages} output options]
    set file [open $messages r]
    set message [string trim [read $file]]
    close $file
    file delete $messages
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POSIX"} {
            error "config: cannot run $python: [lindex $code end]" {} {CONFIG RUN}
        }
        if {$message eq ""} {
            set message "config: $path: $script failed: $output"
        }
        error $message {} {CONFIG READ}
    }
    if {$message ne ""} {
        error "config: $path: $script wrote to stderr: $message" {} {CONFIG READ}
    }

    # Decode the merged configuration
    if {[string index [string trimleft $output] 0] ne "\{"} {
        set start [string range $output 0 79]
        error "config: $path: $script printed no JSON object: $start" {} {CONFIG JSON}
    }
    if {[catch {json::json2dict $output} config]} {
        error "config: $path: $script printed unreadable JSON: $config" {} {CONFIG JSON}
    }
    return $config
}

proc config::corners {config} {
    if {![dict exists $config corner] || [llength [dict get $config corner]] == 0} {
        error "config: the configuration has no \[\[corner\]\] entries" {} {CONFIG CORNERS}
    }
    return [dict get $config corner]
}
