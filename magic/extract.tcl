# Magic device and C extraction of one flat cell, with its R network where
# RT_RESISTANCE is 1, for routedtank.extract. Reads the GDS and the cell named
# by RT_GDS and RT_TOP, writes RT_TOP.spice in the working folder, and prints
# "ROUTEDTANK EXTRACT DONE" only when every step has run. RT_TOP.ext, and
# RT_TOP.res.ext where the R network is extracted, stay beside it, because
# they give each device's position and terminal nodes.
crashbackups stop
if {[catch {
    if {![info exists env(RT_RESISTANCE)] || $env(RT_RESISTANCE) ni {0 1}} {
        error "RT_RESISTANCE must be 0 or 1"
    }
    drc off
    gds readonly true
    gds read $env(RT_GDS)
    if {[cellname list exists $env(RT_TOP)] eq 0} { error "the GDS holds no cell $env(RT_TOP)" }
    load $env(RT_TOP)
    select top cell
    expand
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    port makeall
    extract all

    # extresist also puts a capacitor to the substrate on every node of the
    # network, on top of the coupling capacitors, so only this run's R is used
    if {$env(RT_RESISTANCE)} {
        extresist threshold 0
        extresist tolerance 1e-6
        extresist all
        ext2spice extresist on
    }
    ext2spice -o $env(RT_TOP).spice
} problem]} {
    puts "Error: $problem"
} else {
    puts "ROUTEDTANK EXTRACT DONE"
}
quit -noprompt
