# Sizes of the sensing pair

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [pwd] lib lasvo]
package require lasvo::sizes

set good {mtk {w 2.0 l 20.0 nf 2} mtn {w 2.0 l 4.0 nf 20} groups 2 dummies 1}

# Replace one value of the good dict
proc with {args} {
    set sizes $::good
    dict set sizes {*}$args
    return $sizes
}

proc check {sizes} {
    lasvo::sizes::check $sizes test
}

test sizes-1.1 {starting sizes load} -body {
    lasvo::sizes::load tests/cases/sizes/start_sizes.tcl vgs_pair
} -result {groups 2 dummies 1 mtk {w 2.0 l 20.0 nf 2} mtn {w 2.0 l 4.0 nf 20}}

# Finger width at and just past each end
test sizes-2.1 {widest finger accepted} -body {
    dict get [check [with mtn w 20.0]] mtn w
} -result 20.0
test sizes-2.2 {finger 5 nm too wide} -body {
    check [with mtn w 20.005]
} -returnCodes error -result {test: mtn: w 20.005 um is outside 0.42 to 20.0 um}
test sizes-2.3 {narrowest finger accepted} -body {
    dict get [check [with mtk w 0.42]] mtk w
} -result 0.42
test sizes-2.4 {finger 5 nm too narrow} -body {
    check [with mtk w 0.415]
} -returnCodes error -result {test: mtk: w 0.415 um is outside 0.42 to 10.0 um}
test sizes-2.5 {width off the grid} -body {
    check [with mtk w 2.0021]
} -returnCodes error -result {test: mtk: w 2.0021 um is off the 5 nm grid}

# Channel length at and just past each end
test sizes-3.1 {longest channel accepted} -body {
    dict get [check [with mtk l 20.0]] mtk l
} -result 20.0
test sizes-3.2 {channel 5 nm too long} -body {
    check [with mtk l 20.005]
} -returnCodes error -result {test: mtk: l 20.005 um is outside 0.5 to 20.0 um}
test sizes-3.3 {channel 5 nm too short} -body {
    check [with mtn l 0.495]
} -returnCodes error -result {test: mtn: l 0.495 um is outside 0.5 to 20.0 um}

# Finger counts at and just past each end
test sizes-4.1 {most MTN fingers accepted} -body {
    dict get [check [with mtn nf 64]] mtn nf
} -result 64
test sizes-4.2 {one MTN group of fingers too many} -body {
    check [with mtn nf 68]
} -returnCodes error -result {test: mtn: nf 68 is outside 2 to 64}
test sizes-4.3 {MTK fingers that do not split into the groups} -body {
    check [with mtk nf 3]
} -returnCodes error -result {test: mtk nf 3 does not split into 2 groups}
test sizes-4.4 {MTN fingers that do not fill a symmetric row} -body {
    check [with mtn nf 22]
} -returnCodes error -match glob -result {test: mtn nf 22 is not a multiple of 4,*}
test sizes-4.5 {no MTK finger} -body {
    check [with mtk nf 0]
} -returnCodes error -result {test: mtk: nf 0 is outside 1 to 64}
test sizes-4.6 {fractional finger count} -body {
    check [with mtk nf 2.5]
} -returnCodes error -result {test: mtk: nf '2.5' is not an integer}
test sizes-4.7 {five MTK groups} -body {
    check [with groups 5]
} -returnCodes error -result {test: groups 5 is outside 1 to 4}
test sizes-4.8 {no dummy} -body {
    check [with dummies 0]
} -returnCodes error -result {test: dummies 0 is outside 1 to 2}

# Missing and garbled dicts
test sizes-5.1 {missing device} -body {
    check [dict remove $good mtn]
} -returnCodes error -result {test: missing key 'mtn'}
test sizes-5.2 {missing length} -body {
    check [with mtk {w 2.0 nf 2}]
} -returnCodes error -result {test: mtk: missing key 'l'}
test sizes-5.3 {unknown key} -body {
    check [with mtk {w 2.0 l 20.0 nf 2 m 2}]
} -returnCodes error -result {test: mtk has unknown key 'm' (expected w, l, nf)}
test sizes-5.4 {not a dict} -body {
    check {mtk {w 2.0} mtn}
} -returnCodes error -result {test: not a dict}
test sizes-5.5 {width that is not a number} -body {
    check [with mtn w 2,0]
} -returnCodes error -result {test: mtn: w '2,0' is not a number}
test sizes-5.6 {misspelt top key} -body {
    check [with dummy 1]
} -returnCodes error -result {test: unknown key 'dummy' (expected mtk, mtn, groups, dummies, leak)}

# Sizes files
test sizes-6.1 {missing file} -body {
    lasvo::sizes::load tests/cases/sizes/absent.tcl vgs_pair
} -returnCodes error -result {sizes file tests/cases/sizes/absent.tcl is missing}
test sizes-6.2 {garbled file} -body {
    lasvo::sizes::load tests/cases/sizes/garbled.tcl vgs_pair
} -returnCodes error -match glob -result {sizes file tests/cases/sizes/garbled.tcl is garbled: *}
test sizes-6.3 {file without the entry} -body {
    lasvo::sizes::load tests/cases/sizes/unset.tcl vgs_pair
} -returnCodes error -result {sizes file tests/cases/sizes/unset.tcl sets no 'vgs_pair'}
test sizes-6.4 {file that runs a command} -setup {
    file delete /tmp/lasvo-sizes-should-not-exist
} -body {
    list [catch {lasvo::sizes::load tests/cases/sizes/unsafe.tcl vgs_pair} message] \
        $message [file exists /tmp/lasvo-sizes-should-not-exist]
} -result {1 {sizes file tests/cases/sizes/unsafe.tcl is garbled: invalid command name "exec"} 0}

# Leakage groups
test sizes-7.1 {no leak key stays absent} -body {
    dict exists [check $good] leak
} -result 0
test sizes-7.2 {no leakage fingers accepted} -body {
    dict get [check [with leak {nf 0}]] leak
} -result {nf 0}
test sizes-7.3 {most leakage fingers accepted} -body {
    dict get [check [with leak {nf 32}]] leak
} -result {nf 32}
test sizes-7.4 {one leakage finger too many} -body {
    check [with leak {nf 33}]
} -returnCodes error -result {test: leak: nf 33 is outside 0 to 32}
test sizes-7.5 {negative leakage fingers} -body {
    check [with leak {nf -1}]
} -returnCodes error -result {test: leak: nf -1 is outside 0 to 32}
test sizes-7.6 {fractional leakage fingers} -body {
    check [with leak {nf 1.5}]
} -returnCodes error -result {test: leak: nf '1.5' is not an integer}
test sizes-7.7 {unknown leak key} -body {
    check [with leak {nf 3 w 10.93}]
} -returnCodes error -result {test: leak has unknown key 'w' (expected nf)}
test sizes-7.8 {leak without its count} -body {
    check [with leak {}]
} -returnCodes error -result {test: leak: missing key 'nf'}
test sizes-7.9 {garbled leak} -body {
    check [with leak {nf}]
} -returnCodes error -result {test: leak 'nf' is not a dict}
test sizes-7.10 {leakage fingers from a file} -body {
    lasvo::sizes::load tests/cases/sizes/leak_solved.tcl vgs_pair
} -result {groups 2 dummies 1 mtk {w 6.04 l 20.0 nf 4} mtn {w 10.93 l 4.0 nf 48} leak {nf 9}}
test sizes-7.11 {leakage fingers past the limit in a file} -body {
    lasvo::sizes::load tests/cases/sizes/leak_past_limit.tcl vgs_pair
} -returnCodes error -result {tests/cases/sizes/leak_past_limit.tcl (vgs_pair): leak: nf 33 is outside 0 to 32}

cleanupTests
