# Package index of Lasvo
package ifneeded lasvo::sizes 0.1 [list source [file join $dir sizes.tcl]]
package ifneeded lasvo::draw 0.1 [list source [file join $dir draw.tcl]]
package ifneeded lasvo::layout 0.1 [list source [file join $dir layout.tcl]]
package ifneeded lasvo::render 0.1 [list source [file join $dir render.tcl]]
package ifneeded lasvo::wave 0.1 [list source [file join $dir wave.tcl]]
package ifneeded lasvo::clockbench 0.1 [list source [file join $dir clockbench.tcl]]
package ifneeded lasvo::spice 0.1 [list source [file join $dir spice.tcl]]
package ifneeded lasvo::gdscheck 0.1 [list source [file join $dir gdscheck.tcl]]
