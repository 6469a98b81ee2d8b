// =============================================================================
//  felpre.va      charge preamplifier seen from its pins
// =============================================================================
// Continuous time only, for OpenVAF. felpre/model.py sets the measured parameters
// on the instance line from block runs at one corner. The defaults are those of tt.

`include "constants.vams"
`include "disciplines.vams"

module felpre(vdd, vss, inp, inn, outp, outn, vcm, sel_4p, rst_fb);
    inout vdd, vss, inp, inn, outp, outn, vcm, sel_4p, rst_fb;
    electrical vdd, vss, inp, inn, outp, outn, vcm, sel_4p, rst_fb;
    electrical topp, topn, noise_in, charge_p, charge_n, lag_p, lag_n;

    // -------------------------------------------------------------------------
    //  Transconductance stage, per output
    // -------------------------------------------------------------------------
    (*type="instance"*) parameter real gm           = 2.52e-3  from (0:inf);
    (*type="instance"*) parameter real ro           = 269e3    from (0:inf);
    (*type="instance"*) parameter real co           = 6.08e-12 from [0:inf);
    (*type="instance"*) parameter real cin          = 1.32e-12 from [0:inf);

    // input noise, differential, V^2/Hz (flicker at 1 Hz)
    (*type="instance"*) parameter real en_white     = 4.28e-17 from [0:inf);
    (*type="instance"*) parameter real en_flicker   = 6.79e-13 from [0:inf);
    (*type="instance"*) parameter real en_exponent  = 0.85     from (0:2];

    // -------------------------------------------------------------------------
    //  Common-mode loop and supply
    // -------------------------------------------------------------------------
    (*type="instance"*) parameter real gcm          = 1.51e-3  from (0:inf);
    (*type="instance"*) parameter real vocm_offset  = -0.4e-3;
    (*type="instance"*) parameter real vdd_nominal  = 1.8      from (0:inf);
    (*type="instance"*) parameter real gsup_cm      = 8.7e-6;
    (*type="instance"*) parameter real gsup_dm      = 0.0;
    (*type="instance"*) parameter real idd_core     = 0.684e-3 from [0:inf);
    (*type="instance"*) parameter real ibias        = 57.6e-6  from [0:inf);
    (*type="instance"*) parameter real idd_dc       = 0.43e-6  from [0:inf);
    // the supply at which the reference and the stage come up, and its width
    (*type="instance"*) parameter real vdd_on       = 1.0      from (0:inf);
    (*type="instance"*) parameter real vdd_width    = 0.05     from (0:inf);

    // -------------------------------------------------------------------------
    //  Feedback network, per side
    // -------------------------------------------------------------------------
    (*type="instance"*) parameter real cf1          = 2.0e-12  from (0:inf);
    (*type="instance"*) parameter real cf2          = 2.0e-12  from (0:inf);
    (*type="instance"*) parameter real cfb_in       = 0.6e-15;
    (*type="instance"*) parameter real cfb_out      = 6.0e-15;
    (*type="instance"*) parameter real g_sel        = 60.5e-6  from (0:inf);
    (*type="instance"*) parameter real g_shunt      = 60.5e-6  from (0:inf);
    (*type="instance"*) parameter real g_rst        = 60.6e-6  from (0:inf);
    (*type="instance"*) parameter real g_off        = 1.0e-18  from (0:inf);
    // gate swing over which a switch turns on, around half the supply
    (*type="instance"*) parameter real v_switch     = 0.05     from (0:inf);

    // -------------------------------------------------------------------------
    //  DC path, per side
    // -------------------------------------------------------------------------
    (*type="instance"*) parameter real gdc          = 0.571e-9 from (0:inf);
    // The bootstrapped gates can make either capacitance a few fF negative.
    (*type="instance"*) parameter real cdc          = -3.7e-15;
    (*type="instance"*) parameter real cdc_in       = 1.2e-15;
    // noise current into the input, A^2/Hz (flicker at 1 Hz)
    (*type="instance"*) parameter real idc_white    = 3.7e-30  from [0:inf);
    (*type="instance"*) parameter real idc_flicker  = 5.2e-30  from [0:inf);
    // the buffer's noise charge, C^2/Hz (flicker at 1 Hz), and its corner
    (*type="instance"*) parameter real qdc_white    = 4.7e-40  from [0:inf);
    (*type="instance"*) parameter real qdc_flicker  = 2.0e-33  from [0:inf);
    (*type="instance"*) parameter real qdc_exponent = 1.45     from (0:3];
    (*type="instance"*) parameter real fdc          = 1.26e6   from (0:inf);

    real alive, sel, rst, vid, vocm, target;
    real g_series, g_bleed, g_reset;

    analog begin

        // ---------------------------------------------------------------------
        //  Supply and control
        // ---------------------------------------------------------------------
        alive = 0.5 * (1 + tanh((V(vdd, vss) - vdd_on) / vdd_width));
        sel   = 0.5 * (1 + tanh((V(sel_4p, vss) - 0.5 * V(vdd, vss)) / v_switch));
        rst   = 0.5 * (1 + tanh((V(rst_fb, vss) - 0.5 * V(vdd, vss)) / v_switch));

        I(vdd, vss) <+ alive * (idd_core + ibias + idd_dc);

        // ---------------------------------------------------------------------
        //  Input
        // ---------------------------------------------------------------------
        I(inp, vss) <+ (cin + cfb_in + cdc_in) * ddt(V(inp, vss));
        I(inn, vss) <+ (cin + cfb_in + cdc_in) * ddt(V(inn, vss));

        // input noise as a voltage on a unit conductance
        I(noise_in, vss) <+ V(noise_in, vss);
        I(noise_in, vss) <+ white_noise(en_white, "input_white");
        I(noise_in, vss) <+ flicker_noise(en_flicker, en_exponent, "input_flicker");

        vid = V(inp, inn) + V(noise_in, vss);

        // ---------------------------------------------------------------------
        //  Transconductance stage and common-mode loop
        // ---------------------------------------------------------------------
        vocm   = 0.5 * (V(outp, vss) + V(outn, vss));
        target = V(vcm, vss) + vocm_offset;

        I(outp, vss) <+ alive * (-0.5 * gm * vid + gcm * (vocm - target))
                        - (gsup_cm + 0.5 * gsup_dm) * alive * (V(vdd, vss) - vdd_nominal);
        I(outn, vss) <+ alive * ( 0.5 * gm * vid + gcm * (vocm - target))
                        - (gsup_cm - 0.5 * gsup_dm) * alive * (V(vdd, vss) - vdd_nominal);

        // ro returns to the common-mode target, so the loop holds it with no error
        I(outp, vss) <+ (V(outp, vss) - target) / ro + (co + cfb_out) * ddt(V(outp, vss));
        I(outn, vss) <+ (V(outn, vss) - target) / ro + (co + cfb_out) * ddt(V(outn, vss));

        // ---------------------------------------------------------------------
        //  Feedback network, inp closing on outn
        // ---------------------------------------------------------------------
        g_series = g_off + g_sel * sel;
        g_bleed  = g_off + g_shunt * (1 - sel);
        g_reset  = g_off + g_rst * rst;

        I(inp, outn) <+ cf1 * ddt(V(inp, outn));
        I(topp, outn) <+ cf2 * ddt(V(topp, outn));
        I(inp, topp)  <+ g_series * V(inp, topp);
        I(topp, outn) <+ g_bleed * V(topp, outn);
        I(inp, outn)  <+ g_reset * V(inp, outn);
        I(inp, topp)  <+ white_noise(4 * `P_K * $temperature * g_series, "switch");
        I(topp, outn) <+ white_noise(4 * `P_K * $temperature * g_bleed, "switch");
        I(inp, outn)  <+ white_noise(4 * `P_K * $temperature * g_reset, "switch");

        I(inn, outp) <+ cf1 * ddt(V(inn, outp));
        I(topn, outp) <+ cf2 * ddt(V(topn, outp));
        I(inn, topn)  <+ g_series * V(inn, topn);
        I(topn, outp) <+ g_bleed * V(topn, outp);
        I(inn, outp)  <+ g_reset * V(inn, outp);
        I(inn, topn)  <+ white_noise(4 * `P_K * $temperature * g_series, "switch");
        I(topn, outp) <+ white_noise(4 * `P_K * $temperature * g_bleed, "switch");
        I(inn, outp)  <+ white_noise(4 * `P_K * $temperature * g_reset, "switch");

        // ---------------------------------------------------------------------
        //  DC path, inp to outn and inn to outp
        // ---------------------------------------------------------------------
        I(inp, outn) <+ gdc * V(inp, outn) + cdc * ddt(V(inp, outn));
        I(inn, outp) <+ gdc * V(inn, outp) + cdc * ddt(V(inn, outp));
        I(inp, outn) <+ white_noise(idc_white, "dc_path_p");
        I(inp, outn) <+ flicker_noise(idc_flicker, 1, "dc_path_p_flicker");
        I(inn, outp) <+ white_noise(idc_white, "dc_path_n");
        I(inn, outp) <+ flicker_noise(idc_flicker, 1, "dc_path_n_flicker");

        // buffer noise charge as a voltage on a unit conductance, lagged at fdc
        I(charge_p, vss) <+ V(charge_p, vss);
        I(charge_p, vss) <+ white_noise(qdc_white, "dc_path_p_buffer");
        I(charge_p, vss) <+ flicker_noise(qdc_flicker, qdc_exponent, "dc_path_p_buffer_flicker");
        I(lag_p, vss) <+ V(lag_p, vss) - V(charge_p, vss) + ddt(V(lag_p, vss)) / (2 * `M_PI * fdc);
        I(charge_n, vss) <+ V(charge_n, vss);
        I(charge_n, vss) <+ white_noise(qdc_white, "dc_path_n_buffer");
        I(charge_n, vss) <+ flicker_noise(qdc_flicker, qdc_exponent, "dc_path_n_buffer_flicker");
        I(lag_n, vss) <+ V(lag_n, vss) - V(charge_n, vss) + ddt(V(lag_n, vss)) / (2 * `M_PI * fdc);

        // the charge's rate of change flows into the input
        I(inp, outn) <+ ddt(V(lag_p, vss));
        I(inn, outp) <+ ddt(V(lag_n, vss));

    end
endmodule
