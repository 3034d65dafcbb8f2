// Self-checking testbench of the calibration sequencer around a model of its analog side.

`timescale 1ns/1ps

module cal_sar_tb;

    // SEQUENCE
    // Edges are rising CLK edges counted from RST_N's release. INT_RST stays low through the
    // COMP_CLK cycle so that the integrator holds while the comparator decides, so between
    // windows it is high for 3 cycles, in which the next trial code settles.
    localparam int ENABLE_EDGE   = 1;   // CAL_EN and the tone start
    localparam int TRIAL_EDGE    = 17;  // code 10000 after 16 cycles of settling
    localparam int OPEN_EDGE     = 21;  // first window, 4 cycles after the trial code
    localparam int BIT_CYCLES    = 12;
    localparam int WINDOW_CYCLES = 8;
    localparam int BITS          = 5;
    localparam int DONE_EDGE     = 79;  // 16 + 5 * 12 + 2 cycles after CAL_EN
    localparam int HOLD_CYCLES   = 40;
    localparam int LAST_EDGE     = DONE_EDGE + HOLD_CYCLES;
    localparam real PERIOD_NS    = 20.0;
    localparam real DONE_LIMIT_NS = 2000.0;

    // PORTS
    logic       clk;
    logic       rst_n;
    logic       comp_out;
    logic [4:0] code;
    logic       inj_ph;
    logic       demod_ph;
    logic       int_rst;
    logic       comp_clk;
    logic       cal_en;
    logic       done;

    cal_sar dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .comp_out (comp_out),
        .code     (code),
        .inj_ph   (inj_ph),
        .demod_ph (demod_ph),
        .int_rst  (int_rst),
        .comp_clk (comp_clk),
        .cal_en   (cal_en),
        .done     (done)
    );

    // OUTPUT VECTOR
    // Same order as out_bits of cal_sar_cosim.
    logic [10:0] outs;
    assign outs = {done, cal_en, comp_clk, int_rst, demod_ph, inj_ph, code};

    localparam logic [10:0] RESET_OUTS = 11'b000_1000_0000;  // INT_RST high, all else low

    function automatic logic [4:0] code_of(input logic [10:0] v); return v[4:0]; endfunction
    function automatic logic inj_of(input logic [10:0] v);       return v[5];    endfunction
    function automatic logic demod_of(input logic [10:0] v);     return v[6];    endfunction
    function automatic logic int_rst_of(input logic [10:0] v);   return v[7];    endfunction
    function automatic logic comp_clk_of(input logic [10:0] v);  return v[8];    endfunction
    function automatic logic cal_en_of(input logic [10:0] v);    return v[9];    endfunction
    function automatic logic done_of(input logic [10:0] v);      return v[10];   endfunction

    // CLOCK
    // 50 MHz while running; CLK holds its level while stopped and is unknown until started.
    bit running = 1'b0;

    always begin
        #(PERIOD_NS / 2);
        if (running)
            clk = ~clk;
    end

    // ANALOG MODEL
    // Residual and offset are in hundredths of an LSB. A positive residual is under-cancellation
    // (trial code below the null), which keeps the bit. The demodulator integrates, over the
    // window, the tone at MON steered by DEMOD_PH, plus MON's DC level and the input pair's
    // offset, which only whole tone periods cancel. The comparator adds its static offset,
    // referred to MON, and decides on COMP_CLK's rising edge. Its output is unknown for 2 ns
    // while it resolves, and its SR latch then holds the decision until the next COMP_CLK or
    // until CAL_EN falls.
    int  null_position;         // null, hundredths of an LSB
    int  offset;                // decision offset, hundredths of an LSB
    bit  tie_keep;              // decision at exactly zero
    int  dc_level = 300;        // DC at the demodulator's input
    int  integral;
    bit  model_on = 1'b0;
    bit  junk = 1'b0;           // comparator output random after DONE
    int  seed = 7;

    always @(negedge clk) begin
        if (junk) begin
            comp_out <= $random(seed);
        end else if (model_on) begin
            if (cal_en !== 1'b1)
                comp_out <= 1'b0;
            if (cal_en !== 1'b1 || int_rst !== 1'b0)
                integral = 0;
            else
                integral = integral + (demod_ph ? 1 : -1)
                           * ((inj_ph ? 1 : -1) * (null_position - 100 * code) + dc_level);
        end
    end

    always @(posedge comp_clk) begin
        if (model_on && !junk && cal_en === 1'b1) begin
            comp_out = 1'bx;
            #2;
            comp_out = decision(integral + WINDOW_CYCLES * offset);
        end
    end

    function automatic logic decision(input int value);
        return value > 0 || (value == 0 && tie_keep);
    endfunction

    // ACCURACY BUDGET
    // The search keeps the largest code whose residual, offset included, is still positive,
    // so the final code c obeys c < null + offset <= c + 1. With the offset within a quarter
    // LSB, c lies within 1.25 LSB of the null, and c - round(null) is -1 or 0, so the code is
    // within 1 LSB of the best code (the accuracy row holds for offsets of -0.5 to +1.5 LSB).
    function automatic int expected_code();
        int best = 0;
        for (int c = 1; c < 32; c++)
            if (decision(WINDOW_CYCLES * (null_position + offset - 100 * c)))
                best = c;
        return best;
    endfunction

    // within 1 LSB of the code nearest the null
    function automatic bit near_best(input int c);
        int target = null_position < 0 ? 0 : null_position > 3100 ? 3100 : null_position;
        int error = 100 * c - target;
        return error >= -150 && error <= 150;
    endfunction

    // BOOKKEEPING
    int checks = 0;
    int failures = 0;
    string scenario;

    task automatic check(input bit good, input string name);
        checks++;
        if (!good) begin
            failures++;
            if (failures <= 60)
                $display("FAIL %s: %s", scenario, name);
        end
    endtask

    // UNKNOWN OUTPUTS
    // Sampled every nanosecond once RST_N has first been asserted. Icarus 13 mis-evaluates
    // $isunknown on a concatenation, so the parity of the vector screens and each bit is
    // then compared alone.
    bit          armed = 1'b0;
    logic [10:0] unknown_seen = '0;

    function automatic bit known(input logic [10:0] v);
        for (int i = 0; i < 11; i++)
            if (v[i] !== 1'b0 && v[i] !== 1'b1)
                return 1'b0;
        return 1'b1;
    endfunction

    initial begin
        #0.5;
        forever begin
            if (armed && (^outs) !== 1'b0 && (^outs) !== 1'b1)
                for (int i = 0; i < 11; i++)
                    if (outs[i] !== 1'b0 && outs[i] !== 1'b1)
                        unknown_seen[i] = 1'b1;
            #1;
        end
    end

    // RESET
    task automatic assert_reset();
        rst_n = 1'b0;
        armed = 1'b1;
        junk = 1'b0;
        #1;
        check(outs === RESET_OUTS, $sformatf("outputs %b just after RST_N fell", outs));
    endtask

    task automatic hold_reset(input int edges);
        for (int n = 0; n < edges; n++) begin
            @(posedge clk);
            #1;
            check(outs === RESET_OUTS, $sformatf("outputs %b at edge %0d in reset", outs, n + 1));
        end
    endtask

    // STOPPED CLOCK
    // Stops CLK at its present level for a microsecond, then checks that no output moved.
    task automatic stop_clock();
        logic [10:0] frozen;
        bit held = 1'b1;
        #1 running = 1'b0;
        frozen = outs;
        repeat (1000) begin
            #1;
            if (outs !== frozen)
                held = 1'b0;
        end
        check(held && known(frozen), $sformatf("outputs held while CLK stopped %s", clk ? "high" : "low"));
        running = 1'b1;
    endtask

    // ONE CALIBRATION
    // Releases RST_N at a falling edge and records the outputs in the middle of each cycle.
    // stop_edge stops CLK after that edge (high) or in the middle of its cycle (low);
    // abort_edge asserts RST_N 3 ns after that edge and returns.
    logic [10:0] trace [0:LAST_EDGE];

    task automatic calibrate(input int stop_edge = -1, input bit stop_high = 1'b0,
                             input int abort_edge = -1);
        realtime released;
        realtime rose;
        realtime done_at = 0;
        int n;

        @(negedge clk);
        rst_n = 1'b1;
        model_on = 1'b1;
        released = $realtime;
        #1 trace[0] = outs;
        if (stop_edge == 0)
            stop_clock();

        for (n = 1; n <= LAST_EDGE; n++) begin
            @(posedge clk);
            rose = $realtime;
            if (n == abort_edge) begin
                #3 assert_reset();
                return;
            end
            if (n == stop_edge && stop_high)
                stop_clock();
            if (n == DONE_EDGE + 1)
                junk = 1'b1;
            @(negedge clk);
            trace[n] = outs;
            if (done === 1'b1 && done_at == 0)
                done_at = rose;
            if (n == stop_edge && !stop_high)
                stop_clock();
        end
        junk = 1'b0;

        judge(stop_edge < 0 ? done_at - released : 0.0);
    endtask

    // CHECKS OF ONE CALIBRATION
    task automatic judge(input realtime done_ns);
        bit tone = 1'b1, windows = 1'b1, integrate = 1'b1, steps = 1'b1, trials = 1'b1;
        bit enable = 1'b1, finish = 1'b1, hold = 1'b1, all_known = 1'b1;
        int expected = expected_code();
        logic [4:0] final_code = code_of(trace[DONE_EDGE]);

        check(trace[0] === RESET_OUTS, $sformatf("outputs %b before the first edge", trace[0]));

        for (int n = 1; n <= LAST_EDGE; n++) begin
            bit calibrating = n < DONE_EDGE;
            int slot = n - OPEN_EDGE;   // window k opens at slot 12k
            bit in_window = slot >= 0 && slot < BITS * BIT_CYCLES && slot % BIT_CYCLES <= WINDOW_CYCLES;
            bit strobe = slot >= 0 && slot < BITS * BIT_CYCLES && slot % BIT_CYCLES == WINDOW_CYCLES;
            bit step = n == TRIAL_EDGE
                       || (slot > 0 && slot <= BITS * BIT_CYCLES && slot % BIT_CYCLES == WINDOW_CYCLES + 1);
            bit idle = n >= DONE_EDGE;

            all_known &= known(trace[n]);

            // enable with the first edge, low with DONE
            enable &= cal_en_of(trace[n]) === calibrating;
            finish &= done_of(trace[n]) === (n >= DONE_EDGE);

            // one divider for the injector and the demodulator, period 4, rising with CAL_EN
            tone &= demod_of(trace[n]) === inj_of(trace[n]);
            tone &= inj_of(trace[n]) === (calibrating && (n - ENABLE_EDGE) % 4 < 2);

            // windows open on a rising tone edge and the integrator holds through COMP_CLK
            windows &= int_rst_of(trace[n]) === !in_window;
            if (int_rst_of(trace[n - 1]) === 1'b1 && int_rst_of(trace[n]) === 1'b0)
                windows &= inj_of(trace[n - 1]) === 1'b0 && inj_of(trace[n]) === 1'b1;

            // COMP_CLK one cycle after two whole tone periods of integration
            integrate &= comp_clk_of(trace[n]) === strobe;
            if (comp_clk_of(trace[n]) === 1'b1)
                integrate &= int_rst_of(trace[n]) === 1'b0;

            // the code moves only at the trial and decision edges
            if (!step)
                steps &= code_of(trace[n]) === code_of(trace[n - 1]);

            // after DONE every output holds against a random comparator
            if (idle)
                hold &= trace[n] === trace[DONE_EDGE];
        end

        // binary search: window k tries the final code's upper bits, then bit 4-k
        for (int k = 0; k < BITS; k++) begin
            logic [4:0] upper = final_code & ~((5'b00001 << (BITS - k)) - 5'd1);
            logic [4:0] trial = upper | (5'b10000 >> k);
            trials &= code_of(trace[OPEN_EDGE + BIT_CYCLES * k]) === trial;
        end

        check(all_known, "an output unknown during the search");
        check(enable, "CAL_EN not high from the first edge until DONE");
        check(finish, $sformatf("DONE not rising at edge %0d and holding", DONE_EDGE));
        check(tone, "INJ_PH or DEMOD_PH off the divide-by-4 tone");
        check(windows, "INT_RST windows not on tone periods");
        check(integrate, "COMP_CLK not closing an 8-cycle window");
        check(steps, "code moved outside a trial or decision edge");
        check(trials, "trial codes not a binary search");
        check(hold, "outputs moved after DONE");
        check(final_code === expected,
              $sformatf("final code %0d, expected %0d", final_code, expected));
        check(near_best(final_code), $sformatf("final code %0d more than 1 LSB from the best", final_code));
        if (done_ns > 0)
            check(done_ns <= DONE_LIMIT_NS, $sformatf("DONE %0.1f ns after RST_N", done_ns));
    endtask

    task automatic run(input int position, input int decision_offset, input bit keep_tie,
                       input int stop_edge = -1, input bit stop_high = 1'b0,
                       input int abort_edge = -1);
        null_position = position;
        offset = decision_offset;
        tie_keep = keep_tie;
        scenario = $sformatf("null %0.2f offset %0.2f", position / 100.0, decision_offset / 100.0);
        if (!keep_tie)
            scenario = {scenario, " tie dropped"};
        if (stop_edge >= 0)
            scenario = {scenario, $sformatf(" CLK stopped at edge %0d", stop_edge)};
        if (abort_edge >= 0)
            scenario = {scenario, $sformatf(" reset at edge %0d", abort_edge)};
        calibrate(stop_edge, stop_high, abort_edge);
    endtask

    task automatic restart();
        assert_reset();
        hold_reset(3);
    endtask

    // WATCHDOG
    initial begin
        #20ms;
        $fatal(1, "watchdog: the bench did not finish");
    end

    // SCENARIOS
    initial begin
        static int fractions [4] = '{0, 20, 50, 80};
        static int offsets [3] = '{-25, 0, 25};
        static int stops [9] = '{0, 10, 17, 24, 29, 30, 78, 79, 90};
        static int aborts [12] = '{1, 5, 17, 21, 25, 29, 30, 50, 77, 78, 79, 100};

        // power-up: every input and register unknown, then RST_N with CLK and COMP_OUT unknown
        scenario = "power-up";
        #5 assert_reset();
        #50;
        check(outs === RESET_OUTS, $sformatf("outputs %b in reset with CLK and COMP_OUT unknown", outs));
        #5 clk = 1'b0;      // clear of the generator's 10 ns ticks
        running = 1'b1;
        hold_reset(3);
        run(1530, 0, 1'b1);

        // every null, on and between codes, with the decision offset at its budget
        for (int position = 0; position < 32; position++)
            foreach (fractions[f])
                foreach (offsets[o]) begin
                    restart();
                    run(100 * position + fractions[f], offsets[o], 1'b1);
                end
        for (int position = 0; position < 32; position++) begin
            restart();
            run(100 * position, 0, 1'b0);
        end

        // nulls outside the code range
        foreach (offsets[o]) begin
            restart();
            run(-70, offsets[o], 1'b1);
            restart();
            run(3160, offsets[o], 1'b1);
        end

        // reset in the middle of the search, then a search to another null
        foreach (aborts[a]) begin
            restart();
            run(1930, 0, 1'b1, -1, 1'b0, aborts[a]);
            hold_reset(3);
            run(660, 0, 1'b1);
        end

        // CLK stopped high and low
        foreach (stops[s]) begin
            restart();
            run(2480, 0, 1'b1, stops[s], 1'b0);
            restart();
            run(870, 25, 1'b1, stops[s], 1'b1);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
