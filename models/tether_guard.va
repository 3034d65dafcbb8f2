// Model of the tether-guard analog side, linear about its operating point: guard core with its bias, and sign demodulator.
`include "constants.vams"
`include "disciplines.vams"

module tether_guard(VDD, VSS, SENSE, FB, MON, CODE4, CODE3, CODE2, CODE1, CODE0, DEMOD_PH, INT_RST, OUTP, OUTN);
    inout VDD, VSS, SENSE, FB, MON, CODE4, CODE3, CODE2, CODE1, CODE0, DEMOD_PH, INT_RST, OUTP, OUTN;
    electrical VDD, VSS, SENSE, FB, MON, CODE4, CODE3, CODE2, CODE1, CODE0, DEMOD_PH, INT_RST, OUTP, OUTN;
    electrical lagged, shaped, zeroed, node_p, node_x, ref;

    // SENSE STAGE
    parameter real sense_current = 48u from [0:inf);         // M1's DC current into the ring
    parameter real sense_level = 0.2 from (-inf:inf);        // SENSE's DC level, where the stage is linearised
    parameter real input_conductance = 0.9m from (0:inf);    // in band
    parameter real bias_conductance = 0.0 from (-inf:inf);   // extra conductance below the bias pole
    parameter real bias_pole = 3M from (0:inf);
    parameter real input_capacitance = 20f from [0:inf);

    // CHAIN
    parameter real gain_code0 = 1.1 from (-inf:inf);         // fixed share, open-circuit FB over SENSE at DC
    parameter real gain_per_code = 0.04 from (-inf:inf);     // one M7 unit
    parameter real doublet_zero = 3M from (0:inf);           // low-frequency doublet of the chain
    parameter real doublet_pole = 3M from (0:inf);
    parameter real zero = 350M from (0:inf);                 // MR with M5's gate
    parameter real zero_pole = 1G from (0:inf);              // M6 alone above the zero
    parameter real pole1 = 1.2G from (0:inf);                // node P at code 0
    parameter real pole1_per_code = 0.0 from (-0.03:inf);    // P's time constant grows with the selected gates
    parameter real pole2 = 1G from (0:inf);                  // node X and the follower

    // RING DRIVE
    parameter real output_conductance = 2.5m from (0:inf);   // follower and its load at FB
    parameter real open_level = 0.17 from (-inf:inf);        // FB's open-circuit DC level

    // DEMODULATOR
    parameter real demod_transconductance = 1m from (-inf:inf);  // differential, into the two capacitors
    parameter real demod_offset = 0.0 from (-inf:inf);       // output current that no input explains
    parameter real demod_capacitance = 55f from (0:inf);     // each output
    parameter real demod_level = 0.6 from (-inf:inf);        // outputs' reset level
    parameter real ref_resistance = 200k from (0:inf);       // REF low-pass
    parameter real ref_capacitance = 0.21p from (0:inf);
    parameter real reset_conductance = 1m from (0:inf);
    parameter real logic_swing = 10m from (0:inf);           // width of the logic thresholds

    real half, code, gain, deviation, steering, resetting, current;

    analog begin
        half = 0.5 * V(VDD, VSS);

        // CODE
        code = 0;
        if (V(CODE4, VSS) > half) code = code + 16;
        if (V(CODE3, VSS) > half) code = code + 8;
        if (V(CODE2, VSS) > half) code = code + 4;
        if (V(CODE1, VSS) > half) code = code + 2;
        if (V(CODE0, VSS) > half) code = code + 1;
        gain = gain_code0 + gain_per_code * code;

        // SENSE STAGE
        deviation = V(SENSE, VSS) - sense_level;
        I(lagged, VSS) <+ V(lagged, VSS) - deviation + ddt(V(lagged, VSS)) / (`M_TWO_PI * bias_pole);
        I(SENSE, VSS) <+ -sense_current + input_conductance * deviation + bias_conductance * V(lagged, VSS)
                         + ddt(input_capacitance * V(SENSE, VSS));

        // CHAIN
        // each internal node is a unit conductance, so its voltage is the signal at that point
        I(shaped, VSS) <+ V(shaped, VSS) - deviation
                           + ddt(V(shaped, VSS) / doublet_pole - deviation / doublet_zero) / `M_TWO_PI;
        I(zeroed, VSS) <+ V(zeroed, VSS) - V(shaped, VSS)
                        + ddt(V(zeroed, VSS) / zero_pole - V(shaped, VSS) / zero) / `M_TWO_PI;
        I(node_p, VSS) <+ V(node_p, VSS) - V(zeroed, VSS)
                         + ddt(V(node_p, VSS)) * (1 + pole1_per_code * code) / (`M_TWO_PI * pole1);
        I(node_x, VSS) <+ V(node_x, VSS) - V(node_p, VSS) + ddt(V(node_x, VSS)) / (`M_TWO_PI * pole2);

        // RING DRIVE
        I(FB, VSS) <+ output_conductance * (V(FB, VSS) - open_level + gain * V(node_x, VSS));

        // DEMODULATOR
        I(MON, ref) <+ V(MON, ref) / ref_resistance;
        I(ref, VSS) <+ ddt(ref_capacitance * V(ref, VSS));
        steering = tanh((V(DEMOD_PH, VSS) - half) / logic_swing);
        resetting = 0.5 * (1 + tanh((V(INT_RST, VSS) - half) / logic_swing));
        current = demod_transconductance * steering * V(MON, ref) + demod_offset;
        I(OUTP, VSS) <+ -0.5 * current + ddt(demod_capacitance * V(OUTP, VSS))
                        + resetting * reset_conductance * (V(OUTP, VSS) - demod_level);
        I(OUTN, VSS) <+ 0.5 * current + ddt(demod_capacitance * V(OUTN, VSS))
                        + resetting * reset_conductance * (V(OUTN, VSS) - demod_level);
    end
endmodule
