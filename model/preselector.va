// ----------------------------------------------------------------------------
// preselector.va   Small-signal RF model of the preselector macro
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module preselector(rf_in, rf_out, vss);
    inout rf_in, rf_out, vss;
    electrical rf_in, rf_out, vss;
    electrical lna_noisy, lna_series, lna_gate, lna_control, lna_drain, lna_out, res_in, res_out;
    electrical node_a, node_b, node_c, node_s;
    electrical level_1, level_2, level_3, level_4, level_5;

    // The defaults are the typical corner's fit, rounded. The model bench
    // sets every parameter from its own block runs at each corner.

    // ------------------------------------------------------------------------
    // Tuning word and DAC string
    // ------------------------------------------------------------------------
    (*type="instance"*) parameter integer code = 16 from [0:31];
    parameter real    string_top_voltage = 1.175 from (0:inf);
    parameter integer string_units       = 48    from [1:inf);
    parameter real    unit_resistance    = 84    from (0:inf);
    parameter real    header_resistance  = 86    from [0:inf);
    parameter integer zero_code_tap      = 12    from [0:inf);
    parameter integer code_tap_offset    = 13    from [0:inf);
    parameter integer level_1_tap        = 7     from [0:inf);
    parameter integer level_2_tap        = 10    from [0:inf);
    parameter integer level_3_tap        = 13    from [0:inf);
    parameter integer level_4_tap        = 16    from [0:inf);
    parameter integer level_5_tap        = 19    from [0:inf);

    // ------------------------------------------------------------------------
    // LNA two-port
    // ------------------------------------------------------------------------
    parameter real lna_input_resistance        = 51       from (0:inf);
    parameter real lna_input_inductance        = 9.3e-9   from (0:inf);
    parameter real lna_input_capacitance       = 0.55e-12 from (0:inf);
    parameter real lna_input_shunt_capacitance = 68e-15   from [0:inf);
    parameter real lna_transconductance        = 0.0375   from [0:inf);
    parameter real lna_transconductance_delay  = 18e-12   from [0:inf);
    parameter real lna_drain_inductance        = 6.4e-9   from (0:inf);
    parameter real lna_drain_coil_resistance   = 6.5      from [0:inf);
    parameter real lna_drain_resistance        = 764      from (0:inf);
    parameter real lna_drain_capacitance       = 245e-15  from [0:inf);
    parameter real lna_drain_conductance       = 0.96e-3  from [0:inf);
    parameter real lna_match_capacitance       = 0.46e-12 from (0:inf);
    parameter real lna_output_inductance       = 9.3e-9   from (0:inf);
    parameter real lna_output_coil_resistance  = 9.5      from [0:inf);
    parameter real lna_output_resistance       = 1100     from (0:inf);
    parameter real lna_output_capacitance      = 28e-15   from [0:inf);
    parameter real lna_input_noise             = 0.57e-9  from [0:inf);

    // ------------------------------------------------------------------------
    // Band switches, band pin low
    // ------------------------------------------------------------------------
    // Each series switch is its on-resistance between two shunt admittances,
    // which hold its junctions, the off switch of the other band and the bleeds.
    parameter real switch_input_resistance     = 3.0      from (0:inf);
    parameter real switch_output_resistance    = 3.0      from (0:inf);
    parameter real switch_lna_capacitance      = 0.15e-12 from [0:inf);
    parameter real switch_lna_conductance      = 0.0      from [0:inf);
    parameter real switch_input_capacitance    = 0.06e-12 from [0:inf);
    parameter real switch_input_conductance    = 0.0      from [0:inf);
    parameter real switch_output_capacitance   = 0.06e-12 from [0:inf);
    parameter real switch_output_conductance   = 0.0      from [0:inf);
    parameter real switch_load_capacitance     = 0.15e-12 from [0:inf);
    parameter real switch_load_conductance     = 0.0      from [0:inf);

    // ------------------------------------------------------------------------
    // Resonator coils, taps and fixed capacitors
    // ------------------------------------------------------------------------
    parameter real arm_a_inductance         = 10e-9    from (0:inf);
    parameter real arm_a_resistance         = 10.2     from [0:inf);
    parameter real arm_b_inductance         = 10e-9    from (0:inf);
    parameter real arm_b_resistance         = 10.2     from [0:inf);
    parameter real stub_inductance          = 1.04e-9  from (0:inf);
    parameter real stub_resistance          = 1.06     from [0:inf);
    parameter real stub_bypass_capacitance  = 16e-12   from (0:inf);
    parameter real input_tap_capacitance    = 214e-15  from (0:inf);
    parameter real output_tap_capacitance   = 214e-15  from (0:inf);
    parameter real cross_capacitance        = 116e-15  from [0:inf);
    parameter real input_capacitance        = 5.5e-15  from [0:inf);
    parameter real output_capacitance       = 3.5e-15  from [0:inf);
    parameter real bleed_resistance         = 9.7e3    from (0:inf);
    parameter real node_a_fixed_capacitance = 45e-15   from [0:inf);
    parameter real node_b_fixed_capacitance = 45e-15   from [0:inf);
    parameter real node_loss_floor          = 0        from [0:inf);
    parameter real node_loss_slope          = 3.4e7    from [0:inf);
    parameter real level_1_capacitance      = 1.05e-12 from (0:inf);
    parameter real level_2_capacitance      = 1.05e-12 from (0:inf);
    parameter real level_3_capacitance      = 1.04e-12 from (0:inf);
    parameter real level_4_capacitance      = 1.04e-12 from (0:inf);
    parameter real level_5_capacitance      = 1.05e-12 from (0:inf);

    // ------------------------------------------------------------------------
    // MOSCAP sub-banks, one set for each level
    // ------------------------------------------------------------------------
    // Each sub-bank's channel capacitance runs from its overlap value to
    // overlap plus oxide as its gate overdrive rises past the threshold, with
    // the slope voltage setting the width of the rise. In strong inversion it
    // keeps rising by the incline, in F/V, as the channel resistance falls.
    parameter real bank_1_overlap   = 14.3e-15 from [0:inf);
    parameter real bank_1_oxide     = 47.4e-15 from [0:inf);
    parameter real bank_1_threshold = 0.348    from (-inf:inf);
    parameter real bank_1_slope     = 0.0447   from (0:inf);
    parameter real bank_1_incline   = 0.0      from [0:inf);
    parameter real bank_1_depletion = 0.095    from [0:1];
    parameter real bank_2_overlap   = 12.4e-15 from [0:inf);
    parameter real bank_2_oxide     = 38.2e-15 from [0:inf);
    parameter real bank_2_threshold = 0.360    from (-inf:inf);
    parameter real bank_2_slope     = 0.0426   from (0:inf);
    parameter real bank_2_incline   = 0.0      from [0:inf);
    parameter real bank_2_depletion = 0.095    from [0:1];
    parameter real bank_3_overlap   = 10.9e-15 from [0:inf);
    parameter real bank_3_oxide     = 32.9e-15 from [0:inf);
    parameter real bank_3_threshold = 0.370    from (-inf:inf);
    parameter real bank_3_slope     = 0.0411   from (0:inf);
    parameter real bank_3_incline   = 0.0      from [0:inf);
    parameter real bank_3_depletion = 0.095    from [0:1];
    parameter real bank_4_overlap   = 10.9e-15 from [0:inf);
    parameter real bank_4_oxide     = 32.5e-15 from [0:inf);
    parameter real bank_4_threshold = 0.377    from (-inf:inf);
    parameter real bank_4_slope     = 0.0399   from (0:inf);
    parameter real bank_4_incline   = 0.0      from [0:inf);
    parameter real bank_4_depletion = 0.095    from [0:1];
    parameter real bank_5_overlap   = 11.6e-15 from [0:inf);
    parameter real bank_5_oxide     = 35.3e-15 from [0:inf);
    parameter real bank_5_threshold = 0.382    from (-inf:inf);
    parameter real bank_5_slope     = 0.0388   from (0:inf);
    parameter real bank_5_incline   = 0.0      from [0:inf);
    parameter real bank_5_depletion = 0.095    from [0:1];

    real tap, vtune;
    real level_voltage_1, level_voltage_2, level_voltage_3, level_voltage_4, level_voltage_5;
    real channel_1, channel_2, channel_3, channel_4, channel_5;
    real depleted, channel_sum, node_a_capacitance, node_b_capacitance, node_loss;
    real feed_1, feed_2, feed_3, feed_4, feed_5;

    branch (lna_series, lna_gate) lna_input_coil;
    branch (lna_drain, vss)       lna_drain_coil;
    branch (lna_out, vss)         lna_output_coil;
    branch (node_a, node_c)       arm_a;
    branch (node_c, node_b)       arm_b;
    branch (node_c, node_s)       stub;

    // Inversion charge of a MOSCAP with its source and drain on a level
    analog function real softplus;
        input overdrive, threshold, slope;
        real overdrive, threshold, slope;
        softplus = ln(1 + exp((overdrive - threshold) / slope));
    endfunction

    analog function real channel_capacitance;
        input overdrive, overlap, oxide, threshold, slope, incline;
        real overdrive, overlap, oxide, threshold, slope, incline, charge;
        begin
            charge = softplus(overdrive, threshold, slope);
            channel_capacitance = overlap + oxide * charge / (1 + charge) + incline * slope * charge;
        end
    endfunction

    // Gate-bulk share of a sub-bank that its channel has not yet screened
    analog function real depleted_capacitance;
        input overdrive, oxide, threshold, slope;
        real overdrive, oxide, threshold, slope;
        depleted_capacitance = oxide / (1 + softplus(overdrive, threshold, slope));
    endfunction

    // Thevenin resistance of a string node, with the header on the top side
    analog function real string_resistance;
        input node_tap, count, unit, header;
        real node_tap, count, unit, header, lower, upper;
        begin
            lower = node_tap * unit;
            upper = (count - node_tap) * unit + header;
            string_resistance = lower * upper / (lower + upper);
        end
    endfunction

    analog begin
        // --------------------------------------------------------------------
        // DAC string
        // --------------------------------------------------------------------
        tap = (code == 0) ? zero_code_tap : code_tap_offset + code;
        vtune = string_top_voltage * tap / string_units;
        level_voltage_1 = string_top_voltage * level_1_tap / string_units;
        level_voltage_2 = string_top_voltage * level_2_tap / string_units;
        level_voltage_3 = string_top_voltage * level_3_tap / string_units;
        level_voltage_4 = string_top_voltage * level_4_tap / string_units;
        level_voltage_5 = string_top_voltage * level_5_tap / string_units;
        feed_1 = string_resistance(level_1_tap, string_units, unit_resistance, header_resistance);
        feed_2 = string_resistance(level_2_tap, string_units, unit_resistance, header_resistance);
        feed_3 = string_resistance(level_3_tap, string_units, unit_resistance, header_resistance);
        feed_4 = string_resistance(level_4_tap, string_units, unit_resistance, header_resistance);
        feed_5 = string_resistance(level_5_tap, string_units, unit_resistance, header_resistance);

        // --------------------------------------------------------------------
        // C-V law of the sub-banks
        // --------------------------------------------------------------------
        channel_1 = channel_capacitance(vtune - level_voltage_1, bank_1_overlap, bank_1_oxide,
                                        bank_1_threshold, bank_1_slope, bank_1_incline);
        channel_2 = channel_capacitance(vtune - level_voltage_2, bank_2_overlap, bank_2_oxide,
                                        bank_2_threshold, bank_2_slope, bank_2_incline);
        channel_3 = channel_capacitance(vtune - level_voltage_3, bank_3_overlap, bank_3_oxide,
                                        bank_3_threshold, bank_3_slope, bank_3_incline);
        channel_4 = channel_capacitance(vtune - level_voltage_4, bank_4_overlap, bank_4_oxide,
                                        bank_4_threshold, bank_4_slope, bank_4_incline);
        channel_5 = channel_capacitance(vtune - level_voltage_5, bank_5_overlap, bank_5_oxide,
                                        bank_5_threshold, bank_5_slope, bank_5_incline);
        depleted = bank_1_depletion * depleted_capacitance(vtune - level_voltage_1, bank_1_oxide,
                                                            bank_1_threshold, bank_1_slope)
                 + bank_2_depletion * depleted_capacitance(vtune - level_voltage_2, bank_2_oxide,
                                                            bank_2_threshold, bank_2_slope)
                 + bank_3_depletion * depleted_capacitance(vtune - level_voltage_3, bank_3_oxide,
                                                            bank_3_threshold, bank_3_slope)
                 + bank_4_depletion * depleted_capacitance(vtune - level_voltage_4, bank_4_oxide,
                                                            bank_4_threshold, bank_4_slope)
                 + bank_5_depletion * depleted_capacitance(vtune - level_voltage_5, bank_5_oxide,
                                                            bank_5_threshold, bank_5_slope);
        channel_sum = channel_1 + channel_2 + channel_3 + channel_4 + channel_5;
        node_a_capacitance = node_a_fixed_capacitance + depleted;
        node_b_capacitance = node_b_fixed_capacitance + depleted;
        node_loss = node_loss_floor + node_loss_slope * channel_sum;

        // --------------------------------------------------------------------
        // LNA
        // --------------------------------------------------------------------
        // The input noise source sits in series with the antenna port, so it
        // leaves the match alone.
        V(rf_in, lna_noisy) <+ white_noise(lna_input_noise * lna_input_noise, "lna");
        I(lna_noisy, lna_series) <+ V(lna_noisy, lna_series) / lna_input_resistance;
        V(lna_input_coil) <+ lna_input_inductance * ddt(I(lna_input_coil));
        I(lna_gate, vss) <+ lna_input_capacitance * ddt(V(lna_gate, vss));
        I(rf_in, vss) <+ lna_input_shunt_capacitance * ddt(V(rf_in, vss));

        // transconductance with a first-order delay
        I(lna_control, vss) <+ V(lna_control, vss) - V(lna_gate, vss)
                             + lna_transconductance_delay * ddt(V(lna_control, vss));
        I(lna_drain, vss) <+ lna_transconductance * V(lna_control, vss);

        // drain load and output match
        V(lna_drain_coil) <+ lna_drain_inductance * ddt(I(lna_drain_coil))
                           + lna_drain_coil_resistance * I(lna_drain_coil);
        I(lna_drain, vss) <+ V(lna_drain, vss) * (1 / lna_drain_resistance + lna_drain_conductance)
                           + lna_drain_capacitance * ddt(V(lna_drain, vss));
        I(lna_drain, lna_out) <+ lna_match_capacitance * ddt(V(lna_drain, lna_out));
        V(lna_output_coil) <+ lna_output_inductance * ddt(I(lna_output_coil))
                            + lna_output_coil_resistance * I(lna_output_coil);
        I(lna_out, vss) <+ V(lna_out, vss) / lna_output_resistance
                         + lna_output_capacitance * ddt(V(lna_out, vss));

        // --------------------------------------------------------------------
        // Band switches
        // --------------------------------------------------------------------
        I(lna_out, vss) <+ switch_lna_conductance * V(lna_out, vss) + switch_lna_capacitance * ddt(V(lna_out, vss));
        I(lna_out, res_in) <+ V(lna_out, res_in) / switch_input_resistance
                            + white_noise(4 * `P_K * $temperature / switch_input_resistance, "switch_input");
        I(res_in, vss) <+ switch_input_conductance * V(res_in, vss) + switch_input_capacitance * ddt(V(res_in, vss));
        I(res_out, vss) <+ switch_output_conductance * V(res_out, vss)
                         + switch_output_capacitance * ddt(V(res_out, vss));
        I(res_out, rf_out) <+ V(res_out, rf_out) / switch_output_resistance
                            + white_noise(4 * `P_K * $temperature / switch_output_resistance, "switch_output");
        I(rf_out, vss) <+ switch_load_conductance * V(rf_out, vss) + switch_load_capacitance * ddt(V(rf_out, vss));

        // --------------------------------------------------------------------
        // Resonator
        // --------------------------------------------------------------------
        // taps, cross-coupling and port loads
        I(res_in, node_a) <+ input_tap_capacitance * ddt(V(res_in, node_a));
        I(res_out, node_b) <+ output_tap_capacitance * ddt(V(res_out, node_b));
        I(res_in, res_out) <+ cross_capacitance * ddt(V(res_in, res_out));
        I(res_in, vss) <+ V(res_in, vss) / bleed_resistance + input_capacitance * ddt(V(res_in, vss))
                        + white_noise(4 * `P_K * $temperature / bleed_resistance, "bleed");
        I(res_out, vss) <+ output_capacitance * ddt(V(res_out, vss));

        // arms and stub
        V(arm_a) <+ arm_a_inductance * ddt(I(arm_a)) + arm_a_resistance * I(arm_a)
                  + white_noise(4 * `P_K * $temperature * arm_a_resistance, "arm_a");
        V(arm_b) <+ arm_b_inductance * ddt(I(arm_b)) + arm_b_resistance * I(arm_b)
                  + white_noise(4 * `P_K * $temperature * arm_b_resistance, "arm_b");
        V(stub) <+ stub_inductance * ddt(I(stub)) + stub_resistance * I(stub)
                 + white_noise(4 * `P_K * $temperature * stub_resistance, "stub");
        I(node_s, vss) <+ stub_bypass_capacitance * ddt(V(node_s, vss));

        // node capacitance, and the MOSCAP and tap loss, which grows with the channel
        I(node_a, vss) <+ node_a_capacitance * ddt(V(node_a, vss)) + node_loss * V(node_a, vss);
        I(node_b, vss) <+ node_b_capacitance * ddt(V(node_b, vss)) + node_loss * V(node_b, vss);

        // sub-bank channels to their levels
        I(node_a, level_1) <+ channel_1 * ddt(V(node_a, level_1));
        I(node_a, level_2) <+ channel_2 * ddt(V(node_a, level_2));
        I(node_a, level_3) <+ channel_3 * ddt(V(node_a, level_3));
        I(node_a, level_4) <+ channel_4 * ddt(V(node_a, level_4));
        I(node_a, level_5) <+ channel_5 * ddt(V(node_a, level_5));
        I(node_b, level_1) <+ channel_1 * ddt(V(node_b, level_1));
        I(node_b, level_2) <+ channel_2 * ddt(V(node_b, level_2));
        I(node_b, level_3) <+ channel_3 * ddt(V(node_b, level_3));
        I(node_b, level_4) <+ channel_4 * ddt(V(node_b, level_4));
        I(node_b, level_5) <+ channel_5 * ddt(V(node_b, level_5));

        // level nets, bypassed and fed from the string
        I(level_1, vss) <+ level_1_capacitance * ddt(V(level_1, vss)) + V(level_1, vss) / feed_1;
        I(level_2, vss) <+ level_2_capacitance * ddt(V(level_2, vss)) + V(level_2, vss) / feed_2;
        I(level_3, vss) <+ level_3_capacitance * ddt(V(level_3, vss)) + V(level_3, vss) / feed_3;
        I(level_4, vss) <+ level_4_capacitance * ddt(V(level_4, vss)) + V(level_4, vss) / feed_4;
        I(level_5, vss) <+ level_5_capacitance * ddt(V(level_5, vss)) + V(level_5, vss) / feed_5;
    end
endmodule
