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
        latchup.distance            15.0    LU.2/LU.3
        starving.area_min           10.0    {}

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

        via1.size                   0.15    via.1a
        via1.space                  0.17    via.2
        via1.met1_enclosure         0.055   via.4a
        via1.met1_enclosure_end     0.085   via.5a
        via1.met2_enclosure         0.055   m2.4
        via1.met2_enclosure_end     0.085   m2.5

        met2.width                  0.14    m2.1
        met2.space                  0.14    m2.2

        via2.size                   0.2     via2.1a
        via2.space                  0.2     via2.2
        via2.met2_enclosure         0.04    via2.4
        via2.met2_enclosure_end     0.085   via2.4a
        via2.met3_enclosure         0.065   m3.4
        via2.met3_enclosure_end     0.065   m3.4

        met3.width                  0.3     m3.1
        met3.space                  0.3     m3.2
        met3.area                   0.24    m3.6

        via3.size                   0.2     via3.1
        via3.space                  0.2     via3.2
        via3.met3_enclosure         0.06    via3.4
        via3.met3_enclosure_end     0.09    via3.5
        via3.met4_enclosure         0.065   m4.3
        via3.met4_enclosure_end     0.065   m4.3

        met4.width                  0.3     m4.1
        met4.space                  0.3     m4.2
        met4.area                   0.24    m4.4a

        capm.width                  1.0     capm.1
        capm.space                  0.84    capm.2a
        capm.met3_space             1.34    capm.11
        capm.met3_enclosure         0.14    capm.3
        capm.via3_enclosure         0.14    capm.4
        capm.via3_space             0.14    capm.5
        capm.via2_space             0.14    capm.8

        res.width                   0.35    poly.1a
        res.length_min              0.51    {}
        res.length_extracted        0.16    {}
        res.head                    2.16    {}
        res.space                   0.8     {}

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
