# NETLIST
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

# Ports, devices and subcells from the schematic, and each device's role
# from its template. Device names are matched without regard to case.
proc read_netlist {name} {
    set roles [dict create]
    set template [read_text cotally/templates/$name.spice.j2]
    foreach {all call device role} [regexp -all -inline \
            {(nfet|pfet)\(\s*"([^"]+)"(?:\s*,\s*"[^"]*"){4}\s*,\s*"([^"]+)"\s*\)} $template] {
        dict set roles [string tolower $device] $role
    }

    set path cells/sky130/$name.spice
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
