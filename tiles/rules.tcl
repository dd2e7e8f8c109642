namespace eval tiles {
    variable rule
    variable kit_rule
    variable device

    # Each entry is {value in um, kit rule}; house values carry no kit rule.
    foreach {key value name} {
        grid                        0.005   x.1b

        nfet_01v8_lvt.l_min         0.15    poly.1a
        pfet_01v8_lvt.l_min         0.35    poly.1b
        mos.w_min                   0.42    difftap.2
        latchup.distance            15.0    LU.2

        poly.width                  0.15    poly.1a
        poly.space                  0.21    poly.2
        poly.endcap                 0.13    poly.8
        poly.diff_space             0.075   poly.4
        poly.tap_space              0.055   poly.5

        diff.width                  0.15    difftap.1
        diff.space                  0.27    difftap.3
        diff.extension              0.25    poly.7

        licon.size                  0.17    licon.1
        licon.space                 0.17    licon.2
        licon.diff_enclosure        0.04    licon.5a
        licon.diff_enclosure_end    0.06    licon.5c
        licon.gate_space            0.055   licon.11
        licon.poly_enclosure        0.05    licon.8
        licon.poly_enclosure_end    0.08    licon.8a
        licon.tap_enclosure_end     0.12    licon.7
        licon.poly_ndiff_space      0.19    licon.14
        licon.poly_pdiff_space      0.235   licon.9

        li.width                    0.17    li.1
        li.space                    0.17    li.3
        li.enclosure_end            0.08    li.5

        mcon.size                   0.17    ct.1
        mcon.space                  0.19    ct.2

        met1.width                  0.14    m1.1
        met1.space                  0.14    m1.2
        met1.mcon_enclosure         0.03    m1.4
        met1.mcon_enclosure_end     0.06    m1.5

        nwell.width                 0.84    nwell.1
        nwell.space                 1.27    nwell.2a
        nwell.pdiff_enclosure       0.18    difftap.8
        nwell.ntap_enclosure        0.18    difftap.10
        nwell.ndiff_space           0.34    difftap.9
        nwell.ptap_space            0.13    difftap.11

        strap.width                 0.29    {}
        ring.width                  0.41    {}
        ring.space                  0.27    difftap.3
    } {
        set rule($key) $value
        set kit_rule($key) $name
    }

    # MAGIC TYPES PER DEVICE
    set device {
        nfet_01v8_lvt {gate nfetlvt diff ndiff contact ndc well {} pc_space licon.poly_ndiff_space}
        pfet_01v8_lvt {gate pfetlvt diff pdiff contact pdc well nwell pc_space licon.poly_pdiff_space}
    }
}
