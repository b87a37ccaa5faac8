set out build/layout/devices
file mkdir $out
set drawn [dict create]

# DEVICE_LISTS narrows the step to some lists while one block is being drawn.
if {[info exists env(DEVICE_LISTS)]} {
    set lists $env(DEVICE_LISTS)
} else {
    set lists [lsort [glob layout/*.devices]]
}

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
            puts stderr "$list: odd key and value list for $name"
            exit 1
        }

        # One name is one device, so two lists may share it only with the same settings.
        if {[dict exists $drawn $name]} {
            if {[dict get $drawn $name] ne [list $generator $settings]} {
                puts stderr "$list: $name is listed twice with different settings"
                exit 1
            }
            continue
        }
        dict set drawn $name [list $generator $settings]

        load $name -silent
        set parameters [sky130::${generator}_defaults]
        foreach {key value} $settings {
            if {![dict exists $parameters $key]} {
                puts stderr "$list: $generator has no parameter $key"
                exit 1
            }
            dict set parameters $key $value
        }
        box values 0 0 0 0
        if {[catch {sky130::${generator}_draw $parameters} message]} {
            puts stderr "$list: $name failed to draw: $message"
            exit 1
        }
        # Saving under the bare name keeps the folder out of the GDS cell name.
        set here [pwd]
        cd $out
        save $name
        gds write $name.gds
        cd $here
    }
}

puts "devices drawn: [dict size $drawn]"
quit -noprompt
