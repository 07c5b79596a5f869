# Build every cell and its layout views

# Run in Magic with the sky130A magicrc and the package on TCLLIBPATH, from the project's root
if {[catch {
    package require burail
    set out [expr {[info exists ::env(BURAIL_BUILD)] ? $::env(BURAIL_BUILD) : "build"}]

    # Every generator in cells/, at every drive it offers
    foreach file [lsort [glob -directory cells *.tcl]] {
        set family [file rootname [file tail $file]]
        uplevel #0 [list source $file]
        foreach drive [set ::burail::gen::${family}::drives] {
            puts "building [burail::cell $family -drive $drive]"
        }
        foreach view [burail::layouts $family -to $out] {
            puts "wrote $view"
        }
    }

    # Site LEF
    file mkdir [file join $out lef]
    puts "wrote [burail::site_lef [file join $out lef burail_site.lef]]"
} message]} {
    puts stderr "build failed: $message"
    exit 1
}
quit -noprompt
