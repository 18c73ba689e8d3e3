# ============================================================================
# pkgIndex.tcl    package index of brelo
# ============================================================================

package ifneeded brelo 0.1 [list source [file join $dir brelo.tcl]]
