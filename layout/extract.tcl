# Finger-merged extraction for the receive path

# The sign-off extraction keeps every finger as its own device (650 in
# trsw_core alone), which takes the whole-path transients past their time
# limit. This is Magic's extraction of the same GDS, flattened, with the
# fingers of each device merged into one instance whose M is the finger
# count. Magic's own merge keeps the first finger's junction areas, which
# doubles them where that finger is an edge finger, so the merge is done
# here. Each terminal keeps the areas and perimeters summed over its own
# stripes, spread evenly over the fingers, because a short device's outer
# stripes are larger. Where drain and source are one net (a dummy tied off),
# that net's sum is shared between the two terminals so that it is counted
# once. The cell comes from the environment variable CELL.
if {![info exists env(CELL)] || $env(CELL) eq ""} {
    puts stderr "extract: CELL is not set"
    exit 1
}
set cell $env(CELL)
set gds $cell.gds
set out ${cell}_merged.spice

gds readonly true
gds read $gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

# Extract capacitance only, to substrate and between nets
extract do local
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge none
ext2spice -o ${cell}_flat.spice

# Join continuation lines
set in [open ${cell}_flat.spice]
set lines {}
foreach line [split [read $in] \n] {
    if {[string match "+*" $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $in

# Group transistors by terminals, model and size
set kept {}
set groups {}
foreach line $lines {
    if {![regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$} $line -> d g s b model rest]} {
        lappend kept $line
        continue
    }
    set p [dict create]
    foreach pair $rest {
        lassign [split $pair =] name value
        dict set p [string tolower $name] $value
    }
    set ends [lsort [list $d $s]]
    set key [list {*}$ends $g $b $model [dict get $p w] [dict get $p l]]
    dict update groups $key group {
        if {![info exists group]} {
            set group [dict create count 0 area [dict create] perim [dict create] slots [dict create]]
        }
        dict incr group count
        foreach node [list $d $s] node_area [list [dict get $p ad] [dict get $p as]] \
                node_perim [list [dict get $p pd] [dict get $p ps]] {
            set slots 1
            if {[dict exists $group slots $node]} {
                set slots [expr {[dict get $group slots $node] + 1}]
            }
            dict set group slots $node $slots
            foreach {field value} [list area $node_area perim $node_perim] {
                set sum $value
                if {[dict exists $group $field $node]} {
                    set sum [expr {$sum + [dict get $group $field $node]}]
                }
                dict set group $field $node $sum
            }
        }
    }
}

# Write one instance a device before the .ends line
set devices {}
set index 0
dict for {key group} $groups {
    lassign $key d s g b model w l
    set n [dict get $group count]
    foreach end {d s} {
        set share [dict get $group slots [set $end]]
        set area($end) [expr {[dict get $group area [set $end]] / $share}]
        set perim($end) [expr {[dict get $group perim [set $end]] / $share}]
    }
    lappend devices [format "XM%d %s %s %s %s %s ad=%.4g pd=%.4g as=%.4g ps=%.4g w=%s l=%s M=%d" \
        $index $d $g $s $b $model $area(d) $perim(d) $area(s) $perim(s) $w $l $n]
    incr index
}
set file [open $out w]
foreach line $kept {
    if {[string match -nocase ".ends*" $line]} {
        puts $file [join $devices \n]
    }
    regsub ${cell}_flat $line $cell line
    puts $file $line
}
close $file
file delete ${cell}_flat.spice
puts "wrote $out: [llength $devices] transistors from [dict size $groups] groups"
quit -noprompt
