# Curve tests

package require tcltest 2.5
namespace import ::tcltest::*
package require lulwilk

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Curves
test interpolate-mid {a point between samples lies on the line} {
    ::lulwilk::curve::interpolate {{0.2 0.8} {0.4 1.0} {0.8 1.6}} 0.6
} 1.3

test invert-mid {the inverse finds the input of an output} {
    near [::lulwilk::curve::invert {{0.2 0.8} {0.4 1.0} {0.8 1.6}} 1.3] 0.6 1e-12
} 1

test interpolate-below {a point below the curve fails} -body {
    ::lulwilk::curve::interpolate {{0.2 0.8} {0.4 1.0}} 0.1
} -returnCodes error -match glob -result {*below*}

test interpolate-above {a point above the curve fails} -body {
    ::lulwilk::curve::interpolate {{0.2 0.8} {0.4 1.0}} 0.5
} -returnCodes error -match glob -result {*above*}

test interpolate-order {a curve whose x falls fails} -body {
    ::lulwilk::curve::interpolate {{0.4 0.8} {0.2 1.0}} 0.3
} -returnCodes error -match glob -result {*does not rise*}

# Resampling
test resample-grid {a ramp sampled every 10 ns reads on a 4 ns grid} {
    set values [::lulwilk::curve::resample {0 10e-9 20e-9 30e-9} {0.0 1.0 2.0 3.0} 2e-9 4e-9 5]
    lmap value $values {format %.3f $value}
} {0.200 0.600 1.000 1.400 1.800}

test resample-outside {a grid that runs past the record fails} -body {
    ::lulwilk::curve::resample {0 10e-9 20e-9} {0.0 1.0 2.0} 0 8e-9 4
} -returnCodes error -match glob -result {*outside*}
