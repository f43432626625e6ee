package require tcltest 2
namespace import tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. thimux]
package require thimux
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set floor 0.021

# the specification's limits, and limits that no pair of these tables meets
# except a straight one
set limits {0.5 0.5}
set strict {0.01 0.01}

# one candidate an output, so the search has only the one choice
proc single {args} {
    lmap value $args {list $value}
}

# A 30 mV LSB with steps of 30, 25, 35, 30, 35 and 25 mV gives DNL 0,
# -1/6, +1/6, 0, +1/6, -1/6 and INL 0, 0, -1/6, 0, 0, +1/6, 0.
test codes-hand {DNL and INL of a hand-computed case} -body {
    set result [thimux::codes::search [single 0.600 0.630 0.655 0.690 0.720 0.755 0.780] $floor $limits]
    list [dict get $result lsb] {*}[dict get $result dnl] {*}[dict get $result inl] \
        [dict get $result dnl_max] [dict get $result inl_max]
} -match near -result [list 0.03 0 [expr {-1/6.}] [expr {1/6.}] 0 [expr {1/6.}] [expr {-1/6.}] \
    0 0 [expr {-1/6.}] 0 0 [expr {1/6.}] 0 [expr {1/6.}] [expr {1/6.}]]

# output 4's ideal point is 0.690 V with pure ends at 0.600 and 0.780
foreach {case row code} {
    nearer-first  {0.692 0.700} 0
    nearer-second {0.700 0.692} 1
    below-first   {0.687 0.694} 0
    below-second  {0.694 0.687} 1
} {
    test codes-inner-$case "the inner candidate nearest its ideal point is taken ($row)" -body {
        set table [single 0.600 0.630 0.660 x 0.720 0.750 0.780]
        lset table 3 $row
        lindex [dict get [thimux::codes::search $table $floor $limits] codes] 3
    } -result $code
}

# binary fractions, so that both distances are exactly 1/128 V
test codes-inner-tie {an inner tie goes to the lower code in either order} -body {
    set table [single 0.5 0.53125 0.5625 x 0.625 0.65625 0.6875]
    lset table 3 {0.6015625 0.5859375}
    set first [lindex [dict get [thimux::codes::search $table $floor $limits] codes] 3]
    lset table 3 {0.5859375 0.6015625}
    list $first [lindex [dict get [thimux::codes::search $table $floor $limits] codes] 3]
} -result {0 0}

# the second endpoint of output 7 straightens the code, in either position
test codes-pair-within {a pair within the limits wins over a wider one outside them, in both orders} -body {
    set table [single 0.600 0.630 0.660 0.690 0.720 0.750 x]
    lset table 6 {0.800 0.780}
    set first [dict get [thimux::codes::search $table $floor $strict] codes]
    lset table 6 {0.780 0.800}
    list [lindex $first end] [lindex [dict get [thimux::codes::search $table $floor $strict] codes] end]
} -result {1 0}

test codes-pair-tie {equal pairs go to the lower code of output 1} -body {
    set table [single x 0.630 0.660 0.690 0.720 0.750 0.780]
    lset table 0 {0.600 0.600}
    dict get [thimux::codes::search $table $floor $limits] codes
} -result {0 0 0 0 0 0 0}

# In mV: the pairs 0 to 180 and 6 to 186 both give an LSB of 30 and a
# largest |DNL| of 0.3, with |INL| 0.5 and 0.3. A floor of 29.5 mV drops the
# pair 6 to 180, and 0 to 186 bends to 0.32. No pair is within the strict
# limits, so the search ranks by DNL and INL alone.
test codes-inl-second {of pairs outside the limits with equal largest |DNL| the smaller largest |INL| wins} -body {
    set table {{0 .006} {.030 .036} {.069 .075} {.105 .108} {.126 .129} {.150 .156} {.180 .186}}
    set both [thimux::codes::search $table 0.0295 $strict]
    set first [thimux::codes::search [lreplace $table 0 0 {0}] 0.0295 $strict]
    lmap result [list $both $first] {
        list [dict get $result codes] [format %.3f [dict get $result dnl_max]] [format %.3f [dict get $result inl_max]]
    }
} -result {{{1 1 0 0 0 1 1} 0.300 0.300} {{0 0 0 0 0 0 0} 0.300 0.500}}

# Output 7 at 780 mV keeps every step at 30 mV. At 798 mV the LSB is 33 mV
# and output 4 takes its second candidate, 6.6 mV past its ideal point of
# 699 mV, which gives DNL +0.2 and -0.2.
proc wide_table {order} {
    set table {{0.600} {0.630 0.633} {0.660 0.666} {0.690 0.7056} {0.720 0.732} {0.750 0.765} {0.780 0.798}}
    if {$order eq "reversed"} {
        lset table 6 {0.798 0.780}
    }
    return $table
}

foreach {order code} {ascending 1 reversed 0} {
    test codes-wide-first-$order "the widest pair within the limits wins over a narrower, straighter one ($order)" -body {
        set result [thimux::codes::search [wide_table $order] $floor $limits]
        list [lindex [dict get $result codes] end] [format %.1f [expr {[dict get $result lsb] * 1000}]] \
            [format %.3f [dict get $result dnl_max]] [dict get $result within]
    } -result [list $code 33.0 0.200 1]

    test codes-wide-outside-$order "a wider pair outside the limits gives way to a straight one ($order)" -body {
        set result [thimux::codes::search [wide_table $order] $floor {0.1 0.1}]
        list [lindex [dict get $result codes] end] [format %.1f [expr {[dict get $result lsb] * 1000}]] [dict get $result within]
    } -result [list [expr {1 - $code}] 30.0 1]
}

# With output 4 at 680 mV alone both pairs bend, the narrow one to DNL 1/3
# and the wide one to 0.58, and with no pair within 0.1 LSB the smaller
# largest |DNL| wins, whatever its width.
foreach {order code} {ascending 1 reversed 0} {
    test codes-none-within-$order "no pair within the limits: the smaller largest |DNL| wins ($order)" -body {
        set table [wide_table $order]
        lset table 3 {0.680}
        set result [thimux::codes::search $table $floor {0.1 0.1}]
        list [lindex [dict get $result codes] end] [format %.1f [expr {[dict get $result lsb] * 1000}]] \
            [format %.3f [dict get $result dnl_max]] [dict get $result within]
    } -result [list [expr {1 - $code}] 30.0 0.333 0]
}

# The pairs 600 to 780 mV and 630 to 810 mV give the same LSB of 30 mV.
# The first puts every inner output on its ideal point, the second leaves
# output 4 3 mV off (DNL 0.1). The wider pair 600 to 810 mV bends to 0.71.
foreach {order codes} {ascending {0 0} reversed {1 1}} {
    test codes-equal-lsb-$order "of pairs with equal LSB the smaller largest |DNL| wins ($order)" -body {
        set table {{0.600 0.630} {0.630 0.660} {0.660 0.690} {0.690 0.723} {0.720 0.750} {0.750 0.780} {0.780 0.810}}
        if {$order eq "reversed"} {
            set table [lmap row $table {lreverse $row}]
        }
        set result [thimux::codes::search $table $floor $limits]
        list [lindex [dict get $result codes] 0] [lindex [dict get $result codes] end] [format %.3f [dict get $result dnl_max]]
    } -result [list {*}$codes 0.000]
}

# binary fractions: a 31.25 mV LSB and one step of 1.5 LSB give DNL and
# INL of exactly 0.5
test codes-limit-edge {a pair exactly at the limits is within them, one just past is not} -body {
    set at [single 0.5 0.53125 0.578125 0.59375 0.625 0.65625 0.6875]
    set past [single 0.5 0.53125 0.5781251 0.59375 0.625 0.65625 0.6875]
    list [dict get [thimux::codes::search $at $floor $limits] within] [dict get [thimux::codes::search $past $floor $limits] within]
} -result {1 0}

foreach {case value} {
    one      {0.5}
    three    {0.5 0.5 0.5}
    text     {0.5 half}
    negative {-0.5 0.5}
    zero     {0.5 0}
    nan      {NaN 0.5}
} {
    test codes-limits-$case "garbled limits ($case) fail" -body {
        thimux::codes::search [single 0.600 0.630 0.660 0.690 0.720 0.750 0.780] $floor $value
    } -returnCodes error -match glob -result {codes: *}
}

test codes-floor {a pair just under the floor is dropped even where it is straighter} -body {
    # 0.600 to 0.72594 is an LSB of 20.99 mV and a straight code; 0.600 to
    # 0.780 is 30 mV and bent
    set table [single 0.600 0.621 0.642 0.663 0.684 0.705 x]
    lset table 0 {0.600}
    lset table 6 {0.72594 0.780}
    set result [thimux::codes::search $table $floor $limits]
    list [lindex [dict get $result codes] end] [format %.2f [expr {[dict get $result lsb] * 1000}]]
} -result {1 30.00}

test codes-floor-at {a pair exactly at the floor is kept} -body {
    set result [thimux::codes::search [single 0.600 0.621 0.642 0.663 0.684 0.705 0.726] 0.021 $limits]
    format %.3f [expr {[dict get $result lsb] * 1000}]
} -result 21.000

test codes-no-pair {a table whose every pair is under the floor fails} -body {
    thimux::codes::search [single 0.600 0.620 0.640 0.660 0.680 0.700 0.72594] $floor $limits
} -returnCodes error -result {codes: no pair of codes for outputs 1 and 7 gives an LSB of 21.00 mV or more (widest 20.99 mV)}

test codes-reversed {a table whose last output lies below its first finds no pair} -body {
    thimux::codes::search [single 0.780 0.750 0.720 0.690 0.660 0.630 0.600] $floor $limits
} -returnCodes error -match glob -result {codes: no pair*}

foreach {case table message} {
    empty      {}                                       {*three outputs or more*}
    two        {{0.6} {0.8}}                            {*three outputs or more*}
    no-row     {{0.6} {} {0.8}}                         {*output 2 has no candidates*}
    text       {{0.6} {0.7 x7} {0.8}}                   {*output 2 code 1 is 'x7', not a transition*}
    nan        {{0.6} {0.7} {NaN}}                      {*output 3 code 0 is 'NaN'*}
    unbalanced "\{0.6 \{0.7\} \{0.8\}"                  {*three outputs or more*}
} {
    test codes-garbled-$case "a garbled table ($case) fails" -body {
        thimux::codes::search $table $floor $limits
    } -returnCodes error -match glob -result $message
}

test codes-linearity-flat {an endpoint fit with no rise fails} -body {
    thimux::codes::linearity {0.7 0.7 0.7}
} -returnCodes error -result {codes: the last transition does not lie above the first}

cleanupTests
