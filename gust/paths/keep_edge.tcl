# keep_edge: one timing edge of a path pin

# Keep the one timing edge from a path pin to its output whose condition
# holds the side state's literals, and disable every other. OpenSTA prints
# a condition as its own expression, such as ((A2*!B1)*B2)*!C1, so the
# literals are compared as a set. The edge without a condition is kept only
# for a cell without side inputs.
proc keep_edge {from to literals} {
    set kept 0
    foreach edge [get_timing_edges -from [get_pins $from] -to [get_pins $to]] {
        set name [get_full_name $edge]
        if {![regexp {combinational(.*)$} $name -> condition]} {
            error "gust: timing edge '$name' is not combinational"
        }
        set condition [string map {( "" ) "" " " ""} $condition]
        set found [lsort [split $condition *]]
        if {$condition eq ""} {
            set found {}
        }
        if {$found eq [lsort $literals]} {
            incr kept
        } else {
            set_disable_timing $edge
        }
    }
    if {$kept != 1} {
        error "gust: $kept timing edges of $from to $to hold the side state {$literals}"
    }
}
