# ============================================================================
# pill_uplink.tcl    target of the 915 MHz OOK uplink carrier
# ============================================================================
# The file returns one dict. Frequencies are in MHz, supplies in V,
# temperatures in C, currents in uA and areas in um2. The corners are those
# of the specification. The loop is the lumped model of the benches, Cp
# across its terminals; the delay model takes tx and fb as one node, so
# the loop is checked here but moves no figure.

dict create \
    name        pill_uplink \
    carrier_mhz 915 \
    band_mhz    {902 928} \
    vdd         1.2 \
    vdd_range   {1.05 1.4} \
    corners [dict create \
        tt      {process tt vdd 1.2 temp 27} \
        ss_cold {process ss vdd 1.2 temp 0  res high cap high} \
        ff_hot  {process ff vdd 1.2 temp 70 res low  cap low} \
        sf      {process sf vdd 1.2 temp 27} \
        fs      {process fs vdd 1.2 temp 27} \
    ] \
    loop        {l_nh 4.3 rs_ohm 1.30 cp_ff 118} \
    idac        {bits 6} \
    budget      {supply_ua 330 area_um2 3000 ring_um2 540 idac_um2 1800 straps_um2 400}
