# SCHEMATIC
proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Logical lines of a SPICE file, with continuations joined, comments and
# parameters dropped, split into words.
proc spice_lines {path} {
    set lines {}
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq {}} {
                fail "$path starts with a continuation"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result {}
    foreach line $lines {
        regsub -all {\$.*$} $line "" line
        regsub -all {\S+\s*=\s*('[^']*'|"[^"]*"|\{[^\}]*\}|\S+)} $line "" line
        lappend result [regexp -all -inline {\S+} $line]
    }
    return $result
}

# TEMPLATE ROLES
# Arguments of a template call, split at the commas outside quotes and
# brackets.
proc call_arguments {text} {
    set arguments {}
    set depth 0
    set quoted 0
    set current ""
    foreach char [split $text ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char in {( [}} {
            incr depth
        } elseif {!$quoted && $char in {) ]}} {
            incr depth -1
        } elseif {!$quoted && $depth == 0 && $char eq ","} {
            lappend arguments [string trim $current]
            set current ""
            continue
        }
        append current $char
    }
    lappend arguments [string trim $current]
    return $arguments
}

# Device name of a call: a literal, or a format such as "XN%d" % (10 + 2 * bit)
# evaluated for one value of the loop variable.
proc call_device {name argument variable value} {
    if {[regexp {^"([^"%]+)"$} $argument -> device]} {
        return $device
    }
    if {$variable ne "" && [regexp {^"([^"]+)"\s*%\s*(.+)$} $argument -> pattern formula]} {
        set formula [regsub -all "\\m$variable\\M" $formula $value]
        if {[regexp {^[0-9+*() -]+$} $formula]} {
            return [format $pattern [expr $formula]]
        }
    }
    fail "$name: cannot read the device name $argument in its template"
}

# Role of each device of a template, by lower-case name. A loop over a
# literal range runs that often. A loop over a template variable runs as
# long as the schematic holds a device that the loop names.
proc template_roles {name devices} {
    set calls {}
    set variable ""
    set bound ""
    foreach line [split [read_text cotally/templates/$name.spice.j2] "\n"] {
        if {[regexp {\{%\s*for\s+(\w+)\s+in\s+range\(\s*(\w+)\s*\)\s*%\}} $line -> variable bound]} {
            continue
        }
        if {[regexp {\{%\s*endfor\s*%\}} $line]} {
            set variable ""
            continue
        }
        if {[regexp {\{\{\s*[np]fet\((.*)\)\s*\}\}} $line -> text]} {
            # Keyword arguments (fingers=2) follow the role.
            set arguments [lsearch -all -inline -not -regexp [call_arguments $text] {^\w+\s*=}]
            if {![regexp {^"([^"]+)"$} [lindex $arguments end] -> role]} {
                fail "$name: no literal role in the template line $line"
            }
            lappend calls [list [lindex $arguments 0] $role $variable $bound]
        }
    }

    set roles [dict create]
    foreach call $calls {
        lassign $call argument role variable bound
        if {$variable eq ""} {
            dict set roles [string tolower [call_device $name $argument "" ""]] $role
        }
    }
    foreach call $calls {
        lassign $call argument role variable bound
        if {$variable eq ""} {
            continue
        }
        for {set value 0} {$value < 1000} {incr value} {
            if {[string is integer -strict $bound] && $value >= $bound} {
                break
            }
            set device [string tolower [call_device $name $argument $variable $value]]
            if {![string is integer -strict $bound] && $device ni $devices} {
                break
            }
            if {[dict exists $roles $device]} {
                fail "$name: the template names $device twice"
            }
            dict set roles $device $role
        }
    }
    return $roles
}

# NETLIST
# Ports, devices and subcells from the schematic, and each device's role
# from its template. Device names are matched without regard to case.
proc read_netlist {name} {
    set path cells/sky130/$name.spice
    set names {}
    foreach words [spice_lines $path] {
        lappend names [string tolower [lindex $words 0]]
    }
    set roles [template_roles $name $names]

    set ports {}
    set devices {}
    set instances {}
    set inside 0
    set found 0
    foreach words [spice_lines $path] {
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $name}]
            if {$inside} {
                set ports [lrange $words 2 end]
                set found 1
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $head 0] ne "x"} {
            fail "$name: cannot draw [join $words]"
        }
        set device [lindex $words 0]
        set model [lindex $words end]
        set nets [lrange $words 1 end-1]
        if {[regexp {^sky130_fd_pr__([np])fet_01v8$} $model -> side]} {
            if {[llength $nets] != 4} {
                fail "$name: $device has [llength $nets] terminals"
            }
            lassign $nets drain gate source bulk
            if {![dict exists $roles $head]} {
                fail "$name: device $device has no role in its template"
            }
            set role [dict get $roles $head]
            if {![string match *_$side $role]} {
                fail "$name: $device is a ${side}fet but has role $role"
            }
            set rail [expr {$side eq "n" ? "VSS" : "VDD"}]
            if {$bulk ne $rail} {
                fail "$name: $device has its body on $bulk, not $rail"
            }
            lappend devices [list $device $side $role $drain $gate $source]
        } elseif {[string match sky130* $model]} {
            fail "$name: $device is a $model, which this layout does not draw"
        } else {
            lappend instances [list $device $model $nets]
        }
    }
    if {!$found} {
        fail "no .subckt $name in $path"
    }
    return [list $ports $devices $instances]
}
