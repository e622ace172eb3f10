# Extraction match of two flat netlists

package require Tcl 8.6
package provide extmatch 1.0

namespace eval extmatch {
    variable scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable number {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)([a-zA-Z]*)$}
    variable output stdout
}

proc extmatch::say {text} {
    variable output
    puts $output $text
}

# Numbers

# Read a SPICE number with an optional scale and unit (0.5f, 1.6e-16, 2pF)
proc extmatch::value {text what} {
    variable scales
    variable number
    if {![regexp $number $text -> mantissa - - suffix]} {
        error "$what is not a number: \"$text\""
    }
    set suffix [string tolower $suffix]
    set factor 1.0
    foreach {prefix scale} $scales {
        if {[string match $prefix* $suffix]} {
            set factor $scale
            set suffix [string range $suffix [string length $prefix] end]
            break
        }
    }
    if {$suffix ni {"" f h ohm}} {
        error "$what has an unknown unit: \"$text\""
    }
    return [expr {$mantissa * $factor}]
}

# Reading

# Join continuation lines and drop comments, keeping each statement's first line number
proc extmatch::statements {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} {
                error "$path line $number: continuation with no line before it"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# Split name=value pairs into a dict with lower-case names
proc extmatch::parameters {pairs where} {
    set result [dict create]
    foreach pair $pairs {
        if {![regexp {^([^=\s]+)=(\S+)$} $pair -> name text]} {
            error "$where: \"$pair\" is not a name=value pair"
        }
        dict set result [string tolower $name] [value $text "$where: $name"]
    }
    return $result
}

# Read one flat .subckt: its ports, capacitors and X devices, names in lower case
proc extmatch::read_netlist {path} {
    set cell ""
    set ports {}
    set caps {}
    set devices {}
    set state before
    foreach statement [statements $path] {
        lassign $statement number line
        set where "$path line $number"
        if {[catch {set words [string tolower $line]; llength $words}]} {
            error "$where: unreadable line"
        }
        set first [lindex $words 0]
        switch -glob -- $first {
            .subckt {
                if {$state ne "before"} {
                    error "$where: a second .subckt, so the netlist is not flat"
                }
                if {[llength $words] < 2} {
                    error "$where: .subckt without a name"
                }
                set cell [lindex $words 1]
                set ports [lrange $words 2 end]
                set state inside
            }
            .ends {
                if {$state ne "inside"} {
                    error "$where: .ends outside a .subckt"
                }
                set state after
            }
            .end {
            }
            c* {
                if {$state ne "inside"} {
                    error "$where: element outside the .subckt"
                }
                if {[llength $words] < 4} {
                    error "$where: capacitor with fewer than two nets and a value"
                }
                lassign $words - a b text
                set farads [value $text "$where: capacitance"]
                set extra [parameters [lrange $words 4 end] $where]
                if {[dict exists $extra m]} {
                    set farads [expr {$farads * [dict get $extra m]}]
                }
                lappend caps [list $a $b $farads]
            }
            x* {
                if {$state ne "inside"} {
                    error "$where: element outside the .subckt"
                }
                set split [lsearch -glob $words *=*]
                if {$split < 0} {
                    set split [llength $words]
                }
                if {$split < 4} {
                    error "$where: device with fewer than two nets and a model"
                }
                set model [lindex $words $split-1]
                set nets [lrange $words 1 $split-2]
                set values [parameters [lrange $words $split end] $where]
                lappend devices [list $model $nets $values $where]
            }
            default {
                error "$where: unsupported line \"[string range $line 0 40]\""
            }
        }
    }
    if {$state eq "before"} {
        error "$path: no .subckt"
    }
    if {$state eq "inside"} {
        error "$path: no .ends, the netlist is cut short"
    }
    return [dict create path $path cell $cell ports $ports caps $caps devices $devices]
}

# Totals

# Total capacitance on each net, to every other net, with every net listed
proc extmatch::net_caps {netlist} {
    set totals [dict create]
    foreach net [dict get $netlist ports] {
        dict set totals $net 0.0
    }
    foreach device [dict get $netlist devices] {
        foreach net [lindex $device 1] {
            dict set totals $net 0.0
        }
    }
    foreach cap [dict get $netlist caps] {
        lassign $cap a b farads
        foreach net [list $a $b] {
            dict set totals $net 0.0
        }
    }
    foreach cap [dict get $netlist caps] {
        lassign $cap a b farads
        if {$a eq $b} {
            continue
        }
        dict set totals $a [expr {[dict get $totals $a] + $farads}]
        dict set totals $b [expr {[dict get $totals $b] + $farads}]
    }
    return $totals
}

proc extmatch::is_mos {model} {
    return [string match *fet* $model]
}

# Instance count: m, or else the kit's mult
proc extmatch::multiplier {values} {
    foreach name {m mult} {
        if {[dict exists $values $name]} {
            return [dict get $values $name]
        }
    }
    return 1.0
}

proc extmatch::size {values name where} {
    if {![dict exists $values $name]} {
        error "$where: no $name"
    }
    return [format %.6g [dict get $values $name]]
}

# Device groups after renaming nets: transistors by drain and source (either
# order), gate, body, model, finger w and l, with total width and the
# junction areas and perimeters summed on each terminal net; other devices
# by nets, model and size, with their count
proc extmatch::device_groups {netlist rename} {
    set groups [dict create]
    foreach device [dict get $netlist devices] {
        lassign $device model nets values where
        set renamed {}
        foreach net $nets {
            lappend renamed [expr {[dict exists $rename $net] ? [dict get $rename $net] : $net}]
        }
        set count [multiplier $values]

        if {[is_mos $model]} {
            if {[llength $renamed] != 4} {
                error "$where: transistor $model with [llength $renamed] nets, not 4"
            }
            lassign $renamed drain gate source body
            set fingers [expr {[dict exists $values nf] ? [dict get $values nf] : 1.0}]
            set finger [format %.6g [expr {[size $values w $where] / $fingers}]]
            set width [dict get $values w]
            set key [list $model w=$finger l=[size $values l $where] \
                {*}[lsort [list $drain $source]] $gate $body]
            set add [list width [expr {$width * $count}]]
            foreach {net area perimeter} [list $drain ad pd $source as ps] {
                foreach {quantity name} [list area $area perimeter $perimeter] {
                    set amount [expr {[dict exists $values $name] ? [dict get $values $name] : 0.0}]
                    lappend add "$quantity $net" [expr {$amount * $count}]
                }
            }
        } else {
            if {[regexp {res|cap} $model]} {
                set renamed [list {*}[lsort [lrange $renamed 0 1]] {*}[lrange $renamed 2 end]]
            }
            set key [list $model]
            foreach name {w l} {
                if {[dict exists $values $name]} {
                    lappend key $name=[size $values $name $where]
                }
            }
            lappend key {*}$renamed
            set add [list count $count]
        }

        foreach {quantity amount} $add {
            set sum $amount
            if {[dict exists $groups $key $quantity]} {
                set sum [expr {$sum + [dict get $groups $key $quantity]}]
            }
            dict set groups $key $quantity $sum
        }
    }
    return $groups
}

# Net pairing

# Magic's names for nets that carry no label
proc extmatch::unlabelled {net} {
    return [expr {[string first # $net] >= 0 || [regexp {^[a-z0-9]+_n?[0-9]+_n?[0-9]+$} $net]}]
}

# Device terminals that touch each net, each with the model, size, role and
# the other terminals' nets, unmatched ones written as ?
proc extmatch::signatures {netlist known} {
    set result [dict create]
    foreach device [dict get $netlist devices] {
        lassign $device model nets values
        set size {}
        foreach name {w l} {
            if {[dict exists $values $name]} {
                lappend size [format %.6g [dict get $values $name]]
            }
        }
        set shown {}
        foreach net $nets {
            lappend shown [expr {[dict exists $known $net] ? [dict get $known $net] : "?"}]
        }
        foreach net $nets role [roles $model [llength $nets]] {
            set others {}
            foreach other $shown other_role [roles $model [llength $nets]] {
                lappend others $other_role=$other
            }
            dict lappend result $net [list $model $size $role [lsort $others]]
        }
    }
    dict for {net items} $result {
        dict set result $net [lsort -unique $items]
    }
    return $result
}

# Terminal roles, with a transistor's drain and source, and the two ends of a
# resistor or capacitor, taken as alike
proc extmatch::roles {model count} {
    if {[is_mos $model] && $count == 4} {
        return {end gate end body}
    }
    set roles {}
    for {set index 0} {$index < $count} {incr index} {
        lappend roles [expr {$index < 2 && [regexp {res|cap} $model] ? "end" : "pin$index"}]
    }
    return $roles
}

# Pair nets found in one netlist only by the devices that touch them, and
# give back the renaming of the first netlist's nets to the second's names
proc extmatch::pair_nets {first second first_nets second_nets} {
    set rename [dict create]
    set known_first [dict create]
    set known_second [dict create]
    foreach net $first_nets {
        if {$net in $second_nets} {
            dict set known_first $net $net
            dict set known_second $net $net
        }
    }

    # Repeat, because each pair can make its neighbours unique
    while 1 {
        set signatures_first [signatures $first $known_first]
        set signatures_second [signatures $second $known_second]
        set by_signature [dict create]
        foreach {side signatures known} [list first $signatures_first $known_first \
                second $signatures_second $known_second] {
            dict for {net signature} $signatures {
                if {![dict exists $known $net]} {
                    dict lappend by_signature $signature [list $side $net]
                }
            }
        }
        set found 0
        dict for {signature nets} $by_signature {
            if {[llength $nets] != 2 || [lindex $nets 0 0] eq [lindex $nets 1 0]} {
                continue
            }
            set names [dict create {*}[join $nets]]
            set name [dict get $names second]
            dict set rename [dict get $names first] $name
            dict set known_first [dict get $names first] $name
            dict set known_second $name $name
            incr found
        }
        if {!$found} {
            return $rename
        }
    }
}

# Comparison

proc extmatch::within {a b abs_limit rel_limit} {
    set difference [expr {abs($a - $b)}]
    set scale [expr {max(abs($a), abs($b))}]
    return [expr {$difference <= max($abs_limit, $rel_limit * $scale)}]
}

proc extmatch::relative {a b} {
    set scale [expr {max(abs($a), abs($b))}]
    return [expr {$scale > 0.0 ? abs($a - $b) / $scale : 0.0}]
}

# Compare two netlists, print a line for each net and device group, and
# return the number of failures
proc extmatch::compare {first_path second_path abs_farads rel_fraction} {
    set first [read_netlist $first_path]
    set second [read_netlist $second_path]
    set failures 0
    say "extmatch: $first_path against $second_path"
    say [format "tolerance %.3g fF or %.3g %%, whichever is larger" \
        [expr {$abs_farads * 1e15}] [expr {$rel_fraction * 100.0}]]

    # Ports in the same order
    if {[dict get $first ports] ne [dict get $second ports]} {
        say "FAIL ports differ: [dict get $first ports] against [dict get $second ports]"
        incr failures
    }

    # Match nets by name, then by the devices that touch them
    set caps_first [net_caps $first]
    set caps_second [net_caps $second]
    set rename [pair_nets $first $second [dict keys $caps_first] [dict keys $caps_second]]
    dict for {net name} $rename {
        say "paired by devices: $net = $name"
    }
    set renamed [dict create]
    dict for {net farads} $caps_first {
        set name [expr {[dict exists $rename $net] ? [dict get $rename $net] : $net}]
        dict set renamed $name $farads
    }
    set caps_first $renamed

    # Capacitance on each net
    set worst_abs {0.0 none}
    set worst_rel {0.0 none}
    set stray 0.0
    set strays {}
    foreach net [lsort -unique [concat [dict keys $caps_first] [dict keys $caps_second]]] {
        set in_first [dict exists $caps_first $net]
        set in_second [dict exists $caps_second $net]
        if {!$in_first || !$in_second} {
            set farads [expr {$in_first ? [dict get $caps_first $net] : [dict get $caps_second $net]}]
            set side [expr {$in_first ? "first" : "second"}]
            if {[unlabelled $net]} {
                say [format "net %s: %.4f fF, unlabelled, in the %s netlist only" $net [expr {$farads * 1e15}] $side]
                set stray [expr {$stray + $farads}]
                lappend strays $net
            } else {
                say [format "FAIL net %s: %.4f fF, in the %s netlist only" $net [expr {$farads * 1e15}] $side]
                incr failures
            }
            continue
        }
        set a [dict get $caps_first $net]
        set b [dict get $caps_second $net]
        set ok [within $a $b $abs_farads $rel_fraction]
        set difference [expr {$a - $b}]
        set rel [relative $a $b]
        say [format "%snet %s: %.4f fF / %.4f fF, difference %.4f fF (%.3f %%)" \
            [expr {$ok ? "" : "FAIL "}] $net [expr {$a * 1e15}] [expr {$b * 1e15}] \
            [expr {$difference * 1e15}] [expr {$rel * 100.0}]]
        if {!$ok} {
            incr failures
        }
        if {abs($difference) > [lindex $worst_abs 0]} {
            set worst_abs [list [expr {abs($difference)}] "net $net"]
        }
        if {$rel > [lindex $worst_rel 0]} {
            set worst_rel [list $rel "net $net"]
        }
    }
    if {[llength $strays]} {
        set ok [expr {$stray <= $abs_farads}]
        say [format "%sunmatched unlabelled nets carry %.4f fF in total: %s" \
            [expr {$ok ? "" : "FAIL "}] [expr {$stray * 1e15}] $strays]
        if {!$ok} {
            incr failures
        }
    }

    # Devices by group
    set groups_first [device_groups $first $rename]
    set groups_second [device_groups $second {}]
    foreach key [lsort -unique [concat [dict keys $groups_first] [dict keys $groups_second]]] {
        if {![dict exists $groups_first $key] || ![dict exists $groups_second $key]} {
            set side [expr {[dict exists $groups_first $key] ? "first" : "second"}]
            say "FAIL device $key: in the $side netlist only"
            incr failures
            continue
        }
        set first_group [dict get $groups_first $key]
        set second_group [dict get $groups_second $key]
        set parts {}
        set group_ok 1
        set group_rel 0.0
        foreach quantity [lsort -unique [concat [dict keys $first_group] [dict keys $second_group]]] {
            set a [expr {[dict exists $first_group $quantity] ? [dict get $first_group $quantity] : 0.0}]
            set b [expr {[dict exists $second_group $quantity] ? [dict get $second_group $quantity] : 0.0}]
            set rel [relative $a $b]
            set group_rel [expr {max($group_rel, $rel)}]
            if {![within $a $b 0.0 $rel_fraction]} {
                set group_ok 0
            }
            lappend parts [format "%s %.6g / %.6g" $quantity $a $b]
        }
        say [format "%sdevice %s: %s (%.3f %%)" [expr {$group_ok ? "" : "FAIL "}] \
            $key [join $parts ", "] [expr {$group_rel * 100.0}]]
        if {!$group_ok} {
            incr failures
        }
        if {$group_rel > [lindex $worst_rel 0]} {
            set worst_rel [list $group_rel "device [lrange $key 0 2]"]
        }
    }

    # Worst differences and the verdict
    say [format "worst absolute difference: %.4f fF (%s)" \
        [expr {[lindex $worst_abs 0] * 1e15}] [lindex $worst_abs 1]]
    say [format "worst relative difference: %.3f %% (%s)" \
        [expr {[lindex $worst_rel 0] * 100.0}] [lindex $worst_rel 1]]
    say [expr {$failures ? "extmatch: FAIL, $failures items differ" : "extmatch: match"}]
    return $failures
}

# Command line

proc extmatch::main {arguments} {
    set usage "usage: tclsh extmatch.tcl ?-abs 0.5f? ?-rel 1? FIRST.spice SECOND.spice (rel in percent)"
    set abs_farads 0.5e-15
    set rel_percent 1.0
    set paths {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -abs {
                set arguments [lassign $arguments text]
                set abs_farads [value $text "-abs"]
            }
            -rel {
                set arguments [lassign $arguments text]
                set rel_percent [value $text "-rel"]
            }
            default {
                if {[string match -* $word]} {
                    error $usage
                }
                lappend paths $word
            }
        }
    }
    if {[llength $paths] != 2} {
        error $usage
    }
    return [compare {*}$paths $abs_farads [expr {$rel_percent / 100.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {extmatch::main $argv} failures]} {
        puts stderr "extmatch: $failures"
        exit 2
    }
    exit [expr {$failures > 0}]
}
