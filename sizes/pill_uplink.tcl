# ============================================================================
# pill_uplink.tcl    hand-chosen design point of the uplink
# ============================================================================
# Chosen by hand from ring runs with the loop model (design note, section
# 1). brelo size ro judges it but its own point is not drawn (brelo size
# datasheet, section 4). The file returns one dict, so a Tcl reader takes
# it with [source FILE]. Widths and lengths are in um, currents in uA, and
# w is the total width of nf fingers of equal width.

dict create \
    target pill_uplink \
    origin hand-chosen \
    ring [dict create \
        nand_n     {device nfet_01v8_lvt w 8   l 0.15 nf 4} \
        nand_p     {device pfet_01v8     w 10  l 0.15 nf 4} \
        stage2_n   {device nfet_01v8_lvt w 6   l 0.15 nf 4} \
        stage2_p   {device pfet_01v8     w 16  l 0.15 nf 4} \
        tail       {device pfet_01v8_lvt w 176 l 0.5  nf 22} \
        tail_diode {device pfet_01v8_lvt w 80  l 0.5  nf 10} \
        stage3_n   {device nfet_01v8_lvt w 12  l 0.15 nf 8} \
        stage3_p   {device pfet_01v8     w 24  l 0.15 nf 8} \
        steer      {device pfet_01v8     w 3.5 l 0.15 nf 1} \
        reservoir  {device pfet_01v8     w 32  l 3    nf 8} \
    ] \
    K 2.2 \
    B 24 \
    bits 6 \
    lsb_ua 0.46 \
    iref_ua 0.92 \
    idac [dict create \
        unit       {device nfet_01v8_lvt w 0.5 l 12} \
        diode      {strings 8 series 4} \
        switch     {device nfet_01v8_lvt l 0.15 w {base 2 0 0.5 1 0.5 2 0.5 3 0.5 4 1 5 2}} \
        dummy_rows 2 \
        spare      1 \
    ]
