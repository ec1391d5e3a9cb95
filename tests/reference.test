package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root measure reference.tcl]
source [file join $root reference hbt_library.tcl]

file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set header [join {
    "* slow_hot"
    ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss"
    ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs"
    ".option seed=1 method=gear reltol=1e-4"
    ".temp 125"
} \n]

# HEADER
test header-1 {the HBT library and the options are swapped, the rest is kept} -body {
    reference::header $header /work/build/reference/models/cornerHBT.lib
} -result [join {
    "* slow_hot"
    ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss"
    ".lib /work/build/reference/models/cornerHBT.lib hbt_wcs"
    ".option seed=1 method=trap reltol=1e-5"
    ".temp 125"
} \n]

test header-2 {options missing from the line are added} -body {
    reference::header [string map {" method=gear reltol=1e-4" ""} $header] /copy/cornerHBT.lib
} -match glob -result "*\n.option seed=1 method=trap reltol=1e-5\n*"

test header-3 {a header without the HBT library is refused} -body {
    reference::header [string map {cornerHBT.lib cornerDIO.lib} $header] /copy/cornerHBT.lib
} -returnCodes error -result {reference: the header has 0 cornerHBT.lib lines, not one}

# LIBRARY COPY
# A small kit with two card files, one of them included twice.
set kit [makeDirectory kit]
makeFile ".LIB hbt_typ\n.include card.lib\n.ENDL hbt_typ\n.LIB hbt_wcs\n.include card.lib\n.include stat.lib\n.ENDL hbt_wcs\n" \
    [file join kit cornerHBT.lib]
makeFile ".model first npn\n+ level = 9\n+ qco = 1.00E-18\n.model second npn\n+ level = 9\n+ qco = 2e-18\n" \
    [file join kit card.lib]
makeFile ".param sgp_stat = 1\n" [file join kit stat.lib]

test library-1 {qco is zero on every VBIC model and every include is absolute} -body {
    set target [file join [temporaryDirectory] copy]
    lassign [hbt_library::copy $kit $target] names models replaced
    set card [hbt_library::read_text [file join $target card.lib]]
    set corner [hbt_library::read_text [file join $target cornerHBT.lib]]
    list $names $models $replaced [regexp -all {qco = 0\n} $card] \
        [regexp -all -line "^\\.include [file normalize $target]/" $corner]
} -result {{card.lib stat.lib} 2 3 2 3}

test library-2 {a VBIC model without qco is refused} -body {
    hbt_library::zero_qco card.lib ".model first npn\n+ level = 9\n+ qco = 1e-18\n.model second npn\n+ level = 9\n"
} -returnCodes error -result {hbt_library: card.lib has 2 VBIC models and 1 qco lines}

cleanupTests
