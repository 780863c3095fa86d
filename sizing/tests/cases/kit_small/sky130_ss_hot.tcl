# ----------------------------------------------------------------------
# sky130_ss_hot.tcl    Test constants with unequal neighbours
# ----------------------------------------------------------------------
# vth rises then falls with L and kprime falls, so a weight taken from
# the wrong neighbour shows in either order.

dict set ::kit::devices ss_hot nfet_01v8 {
    {L     vth   kprime  cox      cov      cj       cjsw}
    {0.15  0.40  2.0e-4  7.0e-15  2.5e-16  1.3e-15  3.7e-17}
    {0.25  0.50  1.6e-4  7.4e-15  2.5e-16  1.3e-15  3.7e-17}
    {0.5   0.45  1.2e-4  7.6e-15  2.5e-16  1.3e-15  3.7e-17}
}

dict set ::kit::devices ss_hot pfet_01v8 {
    {L     vth   kprime  cox      cov      cj       cjsw}
    {0.15  0.60  5.0e-5  8.0e-15  6.5e-17  7.4e-16  9.9e-17}
    {0.25  0.80  4.0e-5  7.8e-15  6.7e-17  7.4e-16  9.9e-17}
    {0.5   0.90  3.0e-5  7.7e-15  6.7e-17  7.4e-16  9.9e-17}
}
