# Magic device, R and C extraction of one flat cell, for routedtank.extract.
# Reads the GDS and the cell named by the environment variables RT_GDS and
# RT_TOP, writes RT_TOP.spice in the working folder, and prints
# "ROUTEDTANK EXTRACT DONE" only when every step has run. RT_TOP.ext and
# RT_TOP.res.ext stay beside it, because they give each device's position.
crashbackups stop
if {[catch {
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
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
    ext2spice -o $env(RT_TOP).spice
} problem]} {
    puts "Error: $problem"
} else {
    puts "ROUTEDTANK EXTRACT DONE"
}
quit -noprompt
