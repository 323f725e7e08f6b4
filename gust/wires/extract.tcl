# Straight wire extraction
#
# Sourced by run.tcl, which gust/wires/extract.py writes into the run folder
# with the variables tech, layer, width, length, port and cell (lengths in um).
# Magic runs in that folder, so every file it writes stays there.

crashbackups stop
drc off

# refuse any tech but the kit's, and a layer it does not define
if {[tech name] ne $tech} {
    puts stderr "gust: Magic loaded tech [tech name], not $tech"
    exit 2
}
if {[lsearch -exact [tech layers *] $layer] < 0} {
    puts stderr "gust: $layer is not a layer of [tech name]"
    exit 2
}

# draw the wire
load $cell -force
box 0um 0um ${length}um ${width}um
paint $layer

# Give both end labels one port name. Magic 8.3.629 crashes in resistance
# extraction when one net holds ports of two names, and two ports of one name
# become the two ends of the net's resistor network.
box 0um 0um 0um ${width}um
label $port w $layer
port make 1
box ${length}um 0um ${length}um ${width}um
label $port e $layer
port make 1
save $cell

# extract at the nominal style, with resistance
extract style ngspice()
extract do resistance
extract all

# write the flat netlist with every resistor and capacitor
ext2spice format ngspice
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o $cell.spice
quit -noprompt
