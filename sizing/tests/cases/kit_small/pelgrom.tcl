# ----------------------------------------------------------------------
# pelgrom.tcl    Test Pelgrom grid with round fit terms
# ----------------------------------------------------------------------

dict set ::kit::pelgrom nfet_01v8 {
    {W    L    sigma_mv  avt_mvum  pairs}
    {0.5  0.2  20.0      6.325     200}
    {0.5  1.0  10.0      7.071     200}
    {2.0  0.2  12.0      7.589     200}
    {2.0  1.0  4.0       5.657     200}
}
dict set ::kit::pelgrom_fit nfet_01v8 {a0 4.0 a1 1.0 a2 0.5 a3 0.25 a4 0.0}

dict set ::kit::pelgrom pfet_01v8 {
    {W    L    sigma_mv  avt_mvum  pairs}
    {0.5  0.2  26.0      8.222     200}
    {0.5  0.5  16.0      8.000     200}
    {1.0  0.2  18.0      8.050     200}
    {1.0  0.5  11.5      8.132     200}
}
dict set ::kit::pelgrom_fit pfet_01v8 {a0 8.0 a1 0.0 a2 0.0 a3 0.0 a4 0.0}
