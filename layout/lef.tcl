# Magic goes on with exit status 0 after an uncaught Tcl error, so every error is caught here.
proc write_lef {cell} {
    gds read build/layout/$cell.gds
    load $cell
    select top cell
    port makeall
    port VIN use power
    port VIN class inout
    port VSS use ground
    port VSS class inout
    foreach pin {VREF EN TRIM0 TRIM1 TRIM2 TRIM3} {
        port $pin use analog
        port $pin class input
    }
    port VOUT use power
    port VOUT class output
    lef write build/layout/$cell.lef -hide
}

if {[catch {write_lef stringtrim_ldo} message]} {
    puts stderr "lef step: $message"
    exit 1
}
quit -noprompt
