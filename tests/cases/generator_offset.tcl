# Deliberate test bug: the generator margin of the PMOS is given as the NMOS's,
# so the PMOS generator's cell lands away from where the device was asked for.
hv::begin generator_offset 1.44
hv::rails
hv::nwell
proc hv::generator_margin {model digibnd} {
    return {0 0.18}
}
hv::device sg13_hv_pmos 0.155 3.04 w 1.6 l 0.4
