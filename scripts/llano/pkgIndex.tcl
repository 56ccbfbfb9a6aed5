#------------------------------------------------------------------------------
# pkgIndex.tcl  package index of the measurement and search code
#------------------------------------------------------------------------------

package ifneeded llano::measure  1.0 [list source [file join $dir measure.tcl]]
package ifneeded llano::search   1.0 [list source [file join $dir search.tcl]]
package ifneeded llano::spice    1.0 [list source [file join $dir spice.tcl]]
package ifneeded llano::bench    1.0 [list source [file join $dir bench.tcl]]
package ifneeded llano::spectrum 1.0 [list source [file join $dir spectrum.tcl]]
package ifneeded llano::model    1.0 [list source [file join $dir model.tcl]]
package ifneeded llano::logic    1.0 [list source [file join $dir logic.tcl]]
package ifneeded llano::flow     1.0 [list source [file join $dir flow.tcl]]
