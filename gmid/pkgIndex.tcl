# ==============================================================================
# pkgIndex.tcl  novrail_ldo gm/ID lookup package index
# ==============================================================================
# Found by "package require gmid" when this folder or its parent is on
# auto_path (for example TCLLIBPATH set to the repository root).
package ifneeded gmid 1.0 [list source [file join $dir lookup.tcl]]
