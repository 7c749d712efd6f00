# ==============================================================================
# settings.awk    Pump current and zero resistor from the ring gain
# ==============================================================================
# With C1 large against C2 the loop crosses over at
#   fc   = Icp R Kvco / (2 pi N)
# with damping
#   zeta = (R / 2) sqrt(Icp Kvco C1 / N)       (Kvco in Hz/V)
# so R = 2 zeta^2 / (pi C1 fc) depends on neither Icp nor Kvco, and Icp then
# follows from the gain. Both are rounded to the nearest code, with
# Icp = 25 uA (icp + 1) and R = 2 kOhm (rz + 1). gain is in GHz/V.
# The default damping of 1.75 gives the plan's rz 3 and keeps the pump
# current low: at the slow corner the settled phase offset grew from -41.6 ps
# at icp 5 to -54.6 ps at icp 8 (rz 2), past the 50 ps of the lock row.

BEGIN {
    if (crossover == "") crossover = 6.0e6
    if (damping == "") damping = 1.75
    if (divide == "") divide = 32
    if (c1 == "") c1 = 40e-12
    if (gain !~ /^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/ || gain + 0 <= 0) {
        printf "settings: no ring gain ('%s')\n", gain > "/dev/stderr"
        exit 1
    }
    pi = atan2(0, -1)
    kvco = gain * 1e9

    r = 2 * damping * damping / (pi * c1 * crossover)
    rz = int(r / 2e3 - 1 + 0.5)
    if (rz < 0) rz = 0
    if (rz > 7) rz = 7
    i = 2 * pi * divide * crossover / (2e3 * (rz + 1) * kvco)
    icp = int(i / 25e-6 - 1 + 0.5)
    if (icp < 0) icp = 0
    if (icp > 15) icp = 15

    i = 25e-6 * (icp + 1)
    r = 2e3 * (rz + 1)
    printf "icp = %d\n", icp
    printf "rz = %d\n", rz
    printf "crossover_design_mhz = %.3f\n", i * r * kvco / (2 * pi * divide) / 1e6
    printf "damping_design = %.3f\n", r / 2 * sqrt(i * kvco * c1 / divide)
}
