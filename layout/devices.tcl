proc draw_device {out list name generator settings} {
    load $name -silent
    set parameters [sky130::${generator}_defaults]
    foreach {key value} $settings {
        if {![dict exists $parameters $key]} {
            error "$list: $generator has no parameter $key"
        }
        dict set parameters $key $value
    }
    box values 0 0 0 0
    if {[catch {sky130::${generator}_draw $parameters} message]} {
        error "$list: $name failed to draw: $message"
    }

    # Saving under the bare name keeps the folder out of the GDS cell name.
    set here [pwd]
    cd $out
    save $name
    gds write $name.gds
    cd $here
}

proc draw_all {out lists} {
    file mkdir $out
    set drawn [dict create]
    foreach list $lists {
        set handle [open $list]
        set lines [split [read $handle] "\n"]
        close $handle
        foreach line $lines {
            set line [string trim [lindex [split $line "#"] 0]]
            if {$line eq ""} continue
            set name [lindex $line 0]
            set generator [lindex $line 1]
            set settings [lrange $line 2 end]
            if {[llength $settings] % 2} {
                error "$list: odd key and value list for $name"
            }

            # One name is one device, so two lists may share it only with the same settings.
            if {[dict exists $drawn $name]} {
                if {[dict get $drawn $name] ne [list $generator $settings]} {
                    error "$list: $name is listed twice with different settings"
                }
                continue
            }
            dict set drawn $name [list $generator $settings]
            draw_device $out $list $name $generator $settings
        }
    }
    puts "devices drawn: [dict size $drawn]"
}

# DEVICE_LISTS narrows the step to some lists while one block is being drawn.
if {[info exists env(DEVICE_LISTS)]} {
    set lists $env(DEVICE_LISTS)
} else {
    set lists [lsort [glob layout/*.devices]]
}

# Magic goes on with exit status 0 after an uncaught Tcl error, so every error is caught here.
if {[catch {draw_all build/layout/devices $lists} message]} {
    puts stderr "device step: $message"
    exit 1
}
quit -noprompt
