# Layout rules of the thick-oxide devices, in um, with the SKY130 rule each value comes from.
# Values marked "margin" are ours and exceed the rule on purpose.

namespace eval pow {
    variable rule
    ::array set rule {
        grid                0.005
        gate_length_min     0.50
        device_width_min    0.42
        mv_diff_width       0.29
        mv_diff_space       0.30
        poly_width          0.15
        poly_space          0.21
        poly_endcap         0.13
        diff_endcap         0.25
        contact             0.17
        contact_space       0.17
        contact_gate_space  0.10
        diff_contact_enc    0.06
        tap_contact_enc     0.12
        poly_contact_enc    0.08
        pc_diff_space       0.30
        li_width            0.17
        li_space            0.17
        li_contact_enc      0.08
        mcon                0.17
        mcon_space          0.19
        m1_mcon_enc         0.06
        m1_width            0.14
        m1_space            0.14
        via1_extra          0.03
        bus_width           0.30
        bus_pitch           0.60
        bus_min             1.20
        tap_height          0.41
        diff_tap_space      0.50
        nwell_diff_enc      0.33
        nwell_tap_enc       0.33
        ring_gap            1.10
        ring_width          0.41
        ring_metal          0.40
        collar_gap          1.00
        dnwell_inside       1.10
        dnwell_outside      0.45
        via1                0.26
        via2                0.28
        via_gap             0.20
        shield_margin       0.20
    }

    # rule names behind each value
    variable rule_source
    ::array set rule_source {
        grid                "manufacturing grid"
        gate_length_min     "poly.13"
        device_width_min    "diff/tap.14 and the model's W bin"
        mv_diff_width       "diff/tap.14"
        mv_diff_space       "diff/tap.15a"
        poly_width          "poly.1a"
        poly_space          "poly.2"
        poly_endcap         "poly.8"
        diff_endcap         "poly.7"
        contact             "licon.1"
        contact_space       "licon.2"
        contact_gate_space  "licon.11 (0.055), margin"
        diff_contact_enc    "licon.5c"
        tap_contact_enc     "licon.7"
        poly_contact_enc    "licon.8a"
        pc_diff_space       "licon.9 + psdm.5a (0.235), margin"
        li_width            "li.1"
        li_space            "li.3"
        li_contact_enc      "li.5"
        mcon                "ct.1"
        mcon_space          "ct.2"
        m1_mcon_enc         "ct.4 (0.03), met1.5 one direction (0.06)"
        m1_width            "met1.1"
        m1_space            "met1.2"
        via1_extra          "via.5a - via.4a and met2.5 - met2.4, in one direction"
        bus_width           "met1.1 and met2.1, margin"
        bus_pitch           "met1.2 and met2.2, margin"
        bus_min             "room for the via1 of a block's vertical, margin"
        tap_height          "licon.1 + 2 * licon.7"
        diff_tap_space      "diff/tap.15b (0.37), margin"
        nwell_diff_enc      "diff/tap.17"
        nwell_tap_enc       "diff/tap.19"
        ring_gap            "hvi.2a (0.7): 0.45 to 0.8 failed it beside an NMOS cell's tap row"
        ring_width          "licon.1 + 2 * licon.7"
        ring_metal          "ct.4 one direction, margin for via1"
        collar_gap          "nwell.8 HV nwell spacing (2.0) less ring_gap and ring_width"
        dnwell_inside       "nwell.6 nwell hole in deep n-well (1.03), margin"
        dnwell_outside      "nwell.5a nwell over deep n-well edge (0.40), margin"
        via1                "via.1a + 2 * via.4a"
        via2                "via2.1a + 2 * via2.4"
        via_gap             "margin"
        shield_margin       "margin"
    }

    # device table: diffusion, contact, tap and well types of Magic's sky130A technology
    variable device
    ::array set device {
        nfet_g5v0d10v5 {diff mvndiff contact mvndc tap mvpsd tap_contact mvpsc well {} model sky130_fd_pr__nfet_g5v0d10v5}
        pfet_g5v0d10v5 {diff mvpdiff contact mvpdc tap mvnsd tap_contact mvnsc well nwell model sky130_fd_pr__pfet_g5v0d10v5}
    }
}

# BLOCK ROUTING
# pow::block's own values, all of them margins over the rules named.
namespace eval pow {
    ::array set rule {
        column_gap          2.00
        channel_min         2.00
        vertical_width      0.30
        vertical_pitch      0.60
        via_end             0.10
        track_width         0.40
        track_pitch         0.80
        track_end           0.15
        m3_space            0.30
        via3                0.32
        stack_pad           0.50
        m4_merge            0.45
        plate_step          0.10
        pin_margin          0.50
    }
    ::array set rule_source {
        column_gap          "nwell.8 (2.0) between thick-oxide pfet cells side by side"
        channel_min         "nwell.8 (2.0) between thick-oxide pfet rows"
        vertical_width      "met2.1 (0.14), via2.4a one direction (0.085)"
        vertical_pitch      "met2.2 (0.14) between verticals with via pads"
        via_end             "via.5a and via2.4a one direction"
        track_width         "met3.1 (0.30) and met3.4 (0.065) around via2"
        track_pitch         "met3.2 (0.30)"
        track_end           "met3.4 beyond the via2 at a track's end"
        m3_space            "met3.2"
        via3                "via3.1 + 2 * via3.4"
        stack_pad           "met2 and met3 pads of the shield's via stack"
        m4_merge            "met4.5b (0.40) for wide metal4"
        plate_step          "raster of the shield plate, margin"
        pin_margin          "pin stubs end this far outside the collar"
    }
}
