# trim target, the zero-coefficient point of vref at tt and 27 C, from a code sweep at 0, 27 and 70 C
namespace eval design {
    variable vref_target 1.0230
}
