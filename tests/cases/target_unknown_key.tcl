# ============================================================================
# target_unknown_key.tcl    test target, a key the schema does not hold
# ============================================================================

dict create \
    name        target_unknown_key \
    carrier_mhz 915 \
    band_mhz    {902 928} \
    vdd         1.2 \
    colour      blue \
    vdd_range   {1.05 1.4} \
    corners [dict create \
        tt      {process tt vdd 1.2 temp 27} \
        ss_cold {process ss vdd 1.2 temp 0  res high cap high} \
        ff_hot  {process ff vdd 1.2 temp 70 res low  cap low} \
        sf      {process sf vdd 1.2 temp 27} \
        fs      {process fs vdd 1.2 temp 27} \
    ] \
    loop        {l_nh 4.3 rs_ohm 1.30 cp_tx_ff 59 cp_fb_ff 59} \
    idac        {bits 6} \
    budget      {supply_ua 330 area_um2 3000 ring_um2 540 idac_um2 1800 straps_um2 400}
