package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lismat options.tcl]

set spec {
    {-dev word npn13G2}
    {-ratio ratio 1:8}
    {-w number 1.0}
    {-dummies count 2}
    {-guard {ptap none} ptap}
    {-name word {}}
}

test defaults {defaults fill options not given, parsed as given values are} -body {
    lismat::parse_options call $spec {-name x}
} -result {dev npn13G2 ratio {1 8} w 1.0 dummies 2 guard ptap name x}

test default_refused {a default that its own type refuses is an error of the spec} -body {
    lismat::parse_options call {{-ratio ratio 1-8}} {}
} -returnCodes error -match glob -result {call: -ratio expects a ratio such as 1:8, got '1-8'}

test values {given values are parsed} -body {
    lismat::parse_options call $spec {-ratio 2:7 -w 0.5 -dummies 0 -guard none -name y}
} -result {dev npn13G2 ratio {2 7} w 0.5 dummies 0 guard none name y}

test unknown_option {an unknown option is refused} -body {
    lismat::parse_options call $spec {-name x -colour red}
} -returnCodes error -result {call: unknown option '-colour'; known options are -dev, -ratio, -w, -dummies, -guard, -name}

test missing_value {an option without a value is refused} -body {
    lismat::parse_options call $spec {-name x -ratio}
} -returnCodes error -result {call: option -ratio has no value}

test missing_required {a required option left out is refused} -body {
    lismat::parse_options call $spec {-w 1}
} -returnCodes error -result {call: option -name is required}

test ratio_letter {a ratio with a letter is refused} -body {
    lismat::parse_options call $spec {-name x -ratio 1:x}
} -returnCodes error -match glob -result {call: -ratio expects a ratio of whole numbers above zero*'1:x'}

test ratio_zero {a ratio with a zero part is refused} -body {
    lismat::parse_options call $spec {-name x -ratio 0:8}
} -returnCodes error -match glob -result {*'0:8'}

test ratio_single {a ratio of one part is refused} -body {
    lismat::parse_options call $spec {-name x -ratio 8}
} -returnCodes error -match glob -result {call: -ratio expects a ratio such as 1:8, got '8'}

test ratio_trailing {a ratio with an empty part is refused} -body {
    lismat::parse_options call $spec {-name x -ratio 1:8:}
} -returnCodes error -match glob -result {*'1:8:'}

test number_text {a number that is text is refused} -body {
    lismat::parse_options call $spec {-name x -w wide}
} -returnCodes error -result {call: -w expects a number above zero, got 'wide'}

test number_zero {a number of zero is refused} -body {
    lismat::parse_options call $spec {-name x -w 0}
} -returnCodes error -match glob -result {*above zero, got '0'}

test number_just_above {the smallest number above zero passes} -body {
    dict get [lismat::parse_options call $spec {-name x -w 1e-3}] w
} -result 1e-3

test number_negative {a negative number is refused} -body {
    lismat::parse_options call $spec {-name x -w -1}
} -returnCodes error -match glob -result {*above zero, got '-1'}

test number_infinite {an infinite number is refused} -body {
    lismat::parse_options call $spec {-name x -w Inf}
} -returnCodes error -match glob -result {*above zero, got 'Inf'}

test count_negative {a count of -1 is refused} -body {
    lismat::parse_options call $spec {-name x -dummies -1}
} -returnCodes error -result {call: -dummies expects a whole number of zero or more, got '-1'}

test count_fraction {a fractional count is refused} -body {
    lismat::parse_options call $spec {-name x -dummies 1.5}
} -returnCodes error -match glob -result {*got '1.5'}

test positive_zero {a positive count of zero is refused} -body {
    lismat::parse_options call {{-rows positive 1}} {-rows 0}
} -returnCodes error -result {call: -rows expects a whole number above zero, got '0'}

test positive_one {a positive count of one passes} -body {
    lismat::parse_options call {{-rows positive 1}} {-rows 1}
} -result {rows 1}

test positive_fraction {a fractional positive count is refused} -body {
    lismat::parse_options call {{-rows positive 1}} {-rows 2.5}
} -returnCodes error -result {call: -rows expects a whole number above zero, got '2.5'}

test choice_unknown {a word outside the choices is refused} -body {
    lismat::parse_options call $spec {-name x -guard nwell}
} -returnCodes error -result {call: -guard must be one of ptap, none, got 'nwell'}

test word_garbled {a name with a space is refused} -body {
    lismat::parse_options call $spec {-name {two words}}
} -returnCodes error -result {call: -name expects a name, got 'two words'}

test cell_name {a cell name must start with a letter} -body {
    lismat::cell_name call 9cell
} -returnCodes error -match glob -result {call: '9cell' is not a valid cell name*}

namespace eval lismat {
    variable kit ihp-sg13g2
}

test device_drawn {a device the primitive draws passes} -body {
    lismat::check_device lismat::res_array "a resistor" rppd {rppd} {rppd rhigh}
} -result rppd

test device_of_kit {a kit device the primitive does not draw is refused} -body {
    lismat::check_device lismat::res_array "a resistor" rhigh {rppd} {rppd rhigh}
} -returnCodes error -result {lismat::res_array: rhigh is a resistor of ihp-sg13g2, but res_array draws only rppd}

test device_unknown {a device the kit does not have is refused} -body {
    lismat::check_device lismat::hbt_array "an HBT" nodevice {npn13G2} {npn13G2 npn13G2V}
} -returnCodes error -result {lismat::hbt_array: device 'nodevice' is not an HBT of ihp-sg13g2; hbt_array draws npn13G2}

cleanupTests
