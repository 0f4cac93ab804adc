// Self-checking testbench for calib: a cycle model of the search runs on the same pins and is compared every cycle.
`timescale 1ns / 1ps

module calib_tb;

    localparam int BITS = 5;
    localparam int SETTLE = 4;
    localparam int VOTES = 7;
    localparam int HOLD = 4;
    localparam int TOP = (1 << BITS) - 1;
    localparam int SLOT = SETTLE + VOTES;
    localparam int SEARCH = BITS * SLOT;
    localparam real PERIOD = 500.0;

    logic            clk = 1'b0;
    logic            rst_n = 1'b0;
    logic            start = 1'b0;
    logic            disc = 1'b0;
    logic [BITS-1:0] trim;
    logic            cal;
    logic            done;
    logic            mute;

    calib #(.BITS(BITS), .SETTLE(SETTLE), .VOTES(VOTES), .HOLD(HOLD)) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // seeded generators (xorshift64), one for the cases and one for the comparator noise
    logic [63:0] case_seed = 64'h6d61_7374_7265_6c31;
    logic [63:0] noise_seed = 64'h6e6f_6973_6531_3233;

    function automatic logic [63:0] xorshift(logic [63:0] state);
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return state;
    endfunction

    function automatic real random_uniform();
        case_seed = xorshift(case_seed);
        return real'(case_seed[63:32]) / 4294967296.0;
    endfunction

    function automatic int random_range(int low, int high);
        case_seed = xorshift(case_seed);
        return low + int'(case_seed[63:32] % (high - low + 1));
    endfunction

    // Irwin-Hall approximation, unit variance
    function automatic real random_normal();
        real sum = 0.0;
        for (int i = 0; i < 12; i++) begin
            noise_seed = xorshift(noise_seed);
            sum += real'(noise_seed[63:32]) / 4294967296.0;
        end
        return sum - 6.0;
    endfunction

    // Comparator: disc is high when the applied code sits above the offset, i.e. the trip point is below
    // the baseline. The offset is in codes, and noise is drawn afresh every cycle.
    real    offset = 15.5;
    real    sigma = 0.0;
    logic   disc_forced = 1'b0;
    logic   disc_force_value = 1'b0;

    always @(negedge clk) begin
        if (disc_forced)
            disc <= disc_force_value;
        else
            disc <= (real'(trim) + sigma * random_normal()) > offset;
    end

    // reference model
    typedef enum {MODEL_IDLE, MODEL_SEARCH, MODEL_FINISHED} model_phase_t;

    model_phase_t    model_phase;
    logic [1:0]      model_start_pipe;
    logic [1:0]      model_disc_pipe;
    int              model_slot;
    int              model_bit;
    int              model_highs;
    int              model_since_fall;
    logic [BITS-1:0] model_trim;
    logic            model_cal;
    logic            model_done;
    logic            model_mute;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_phase      = MODEL_IDLE;
            model_start_pipe = '0;
            model_disc_pipe  = '0;
            model_slot       = 0;
            model_bit        = BITS - 1;
            model_highs      = 0;
            model_since_fall = HOLD + 1;
            model_trim       = BITS'(1) << (BITS - 1);
            model_cal        = 1'b0;
            model_done       = 1'b0;
            model_mute       = 1'b0;
        end else begin
            logic start_seen;
            logic disc_seen;
            logic cal_before;

            start_seen = model_start_pipe[1];
            disc_seen = model_disc_pipe[1];
            cal_before = model_cal;

            case (model_phase)
                MODEL_IDLE:
                    if (start_seen) begin
                        model_phase = MODEL_SEARCH;
                        model_cal = 1'b1;
                        model_trim = BITS'(1) << (BITS - 1);
                        model_bit = BITS - 1;
                        model_slot = 0;
                        model_highs = 0;
                    end

                MODEL_SEARCH: begin
                    if (model_slot >= SETTLE) model_highs += int'(disc_seen);
                    if (model_slot == SLOT - 1) begin
                        if (model_highs > VOTES / 2) model_trim[model_bit] = 1'b0;
                        if (model_bit == 0) begin
                            model_phase = MODEL_FINISHED;
                            model_cal = 1'b0;
                            model_done = 1'b1;
                        end else begin
                            model_bit--;
                            model_trim[model_bit] = 1'b1;
                        end
                        model_slot = 0;
                        model_highs = 0;
                    end else begin
                        model_slot++;
                    end
                end

                default: ;
            endcase

            // Mute rises with cal and falls on the (HOLD+1)th edge after cal falls, because mute is
            // itself a register fed from cal and a HOLD-deep history of it.
            if (cal_before && !model_cal) model_since_fall = 0;
            else if (model_since_fall <= HOLD) model_since_fall++;
            model_mute = model_cal || model_since_fall <= HOLD;

            model_start_pipe = {model_start_pipe[0], start};
            model_disc_pipe = {model_disc_pipe[0], disc};
        end
    end

    // cycle check
    int failures = 0;
    int cases = 0;
    int failed_case = -1;
    int checked_cycles = 0;
    string scenario = "startup";

    // A case counts once, however many of its cycles differ.
    task automatic fail(string what);
        if (failed_case == cases) return;
        failed_case = cases;
        failures++;
        if (failures <= 20)
            $display("FAIL %s at %t: %s (dut trim %b cal %b done %b mute %b, model trim %b cal %b done %b mute %b)",
                     scenario, $time, what, trim, cal, done, mute, model_trim, model_cal, model_done, model_mute);
    endtask

    task automatic compare(string when);
        checked_cycles++;
        if (trim !== model_trim || cal !== model_cal || done !== model_done || mute !== model_mute)
            fail({"outputs differ from the model ", when});
    endtask

    always @(negedge clk) compare("");

    // stimulus
    // Reset is asserted and released an eighth of a period after the falling edge, away from both edges.
    task automatic reset_now(int cycles);
        rst_n = 1'b0;
        #1 if (trim !== 5'b10000 || cal !== 1'b0 || done !== 1'b0 || mute !== 1'b0)
            fail("outputs not at their reset values while reset is asserted");
        repeat (cycles) @(negedge clk);
        #(PERIOD / 8) rst_n = 1'b1;
    endtask

    task automatic apply_reset(int cycles);
        @(negedge clk);
        #(PERIOD / 8) reset_now(cycles);
    endtask

    task automatic pulse_start(int cycles);
        @(negedge clk) start = 1'b1;
        repeat (cycles) @(negedge clk);
        start = 1'b0;
    endtask

    // Run until the model reports the end of the search, then past the mute window.
    task automatic wait_finished(int limit);
        int cycles = 0;
        while (model_phase != MODEL_FINISHED && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
        if (model_phase != MODEL_FINISHED) fail("model did not finish");
        repeat (HOLD + 3) @(negedge clk);
        if (done !== 1'b1 || cal !== 1'b0 || mute !== 1'b0) fail("handshake not settled after the search");
    endtask

    function automatic int ideal_code(real x);
        if (x < 0.0) return 0;
        if (x >= real'(TOP)) return TOP;
        return int'($floor(x));
    endfunction

    // Park the previous case in reset before naming the next, so that its last cycles are not blamed on the next.
    task automatic begin_case(string name);
        @(negedge clk);
        #(PERIOD / 8) rst_n = 1'b0;
        cases++;
        scenario = name;
    endtask

    task automatic search(real x, real noise, int start_cycles);
        offset = x;
        sigma = noise;
        repeat (random_range(2, 6)) @(negedge clk);
        pulse_start(start_cycles);
        wait_finished(SEARCH + 10);
    endtask

    task automatic calibrate(real x, real noise, int start_cycles);
        apply_reset(random_range(1, 3));
        search(x, noise, start_cycles);
    endtask

    int count_ideal = 0;
    int count_noisy = 0;
    int count_noisy_ideal = 0;
    int count_restart = 0;
    int count_long_start = 0;
    int count_stuck = 0;
    int count_reset[string];

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // noise-free comparator across the range and beyond both ends
        for (int code = -4; code <= TOP + 4; code++) begin
            automatic real x = real'(code) + 0.5;
            begin_case($sformatf("ideal offset %0.1f", x));
            calibrate(x, 0.0, 1);
            if (int'(trim) != ideal_code(x))
                fail($sformatf("final code %0d, ideal %0d", trim, ideal_code(x)));
            count_ideal++;
        end

        // noisy comparator, random offsets
        for (int i = 0; i < 200; i++) begin
            automatic real x = -6.0 + 44.0 * random_uniform();
            automatic real noise = 0.1 + 1.9 * random_uniform();
            begin_case($sformatf("noisy offset %0.2f sigma %0.2f", x, noise));
            calibrate(x, noise, random_range(1, 3));
            if (int'(trim) == ideal_code(x)) count_noisy_ideal++;
            count_noisy++;
        end

        // start held high through the whole search
        for (int i = 0; i < 10; i++) begin
            automatic real x = -2.0 + 36.0 * random_uniform();
            begin_case($sformatf("start held, offset %0.2f", x));
            calibrate(x, 0.0, SEARCH + 20);
            if (int'(trim) != ideal_code(x))
                fail($sformatf("final code %0d, ideal %0d", trim, ideal_code(x)));
            count_long_start++;
        end

        // a second start pulse during the search, and one after it
        for (int i = 0; i < 40; i++) begin
            automatic int delay = random_range(1, SEARCH + 2);
            automatic real x = real'(random_range(-2, TOP + 2)) + 0.5;
            begin_case($sformatf("restart after %0d cycles, offset %0.1f", delay, x));
            offset = x;
            sigma = 0.0;
            apply_reset(2);
            repeat (3) @(negedge clk);
            pulse_start(1);
            repeat (delay) @(negedge clk);
            pulse_start(random_range(1, 3));
            wait_finished(SEARCH + 10);
            pulse_start(2);
            repeat (6) @(negedge clk);
            if (int'(trim) != ideal_code(x))
                fail($sformatf("final code %0d, ideal %0d", trim, ideal_code(x)));
            count_restart++;
        end

        // discriminator stuck high and stuck low
        for (int level = 0; level < 2; level++) begin
            begin_case($sformatf("disc stuck at %0d", level));
            disc_forced = 1'b1;
            disc_force_value = level[0];
            calibrate(0.0, 0.0, 1);
            if (trim !== (level == 1 ? 5'd0 : 5'd31)) fail("final code with a stuck discriminator");
            disc_forced = 1'b0;
            count_stuck++;
        end

        // Reset at every cycle from before the start pulse to past the mute window, then a full search.
        for (int cycle = 0; cycle <= SEARCH + HOLD + 8; cycle++) begin
            automatic string state;
            automatic real x = real'(random_range(0, TOP)) + 0.5;
            begin_case($sformatf("reset sweep, cycle %0d", cycle));
            offset = x;
            sigma = 0.3;
            apply_reset(2);
            repeat (2) @(negedge clk);
            fork
                pulse_start(2);
            join_none
            repeat (cycle) @(negedge clk);
            #(PERIOD / 8);
            if (model_phase == MODEL_IDLE) state = model_start_pipe != 0 || start ? "IDLE, start pending" : "IDLE";
            else if (model_phase == MODEL_FINISHED) state = "FINISHED";
            else if (model_slot < SETTLE) state = $sformatf("SETTLING count %0d", model_slot);
            else state = $sformatf("VOTING count %0d", model_slot - SETTLE);
            if (!count_reset.exists(state)) count_reset[state] = 0;
            count_reset[state]++;
            $sformat(scenario, "reset in %s, cycle %0d", state, cycle);
            reset_now(2);
            wait fork;
            search(x, 0.0, 1);
            if (int'(trim) != ideal_code(x))
                fail($sformatf("final code %0d after reset, ideal %0d", trim, ideal_code(x)));
        end

        begin
            automatic int settling = 0;
            automatic int voting = 0;
            automatic string line = "";
            foreach (count_reset[state]) begin
                if (state.substr(0, 7) == "SETTLING") settling += count_reset[state];
                else if (state.substr(0, 5) == "VOTING") voting += count_reset[state];
                else line = {line, $sformatf(" %s: %0d,", state, count_reset[state])};
            end
            $display("cases: ideal %0d, noisy %0d (%0d at the ideal code), start held %0d, second start %0d, stuck disc %0d",
                     count_ideal, count_noisy, count_noisy_ideal, count_long_start, count_restart, count_stuck);
            $display("resets:%s SETTLING: %0d (%0d counts), VOTING: %0d (%0d counts)", line, settling, SETTLE,
                     voting, VOTES);
            $display("cases: %0d in all, cycles compared: %0d", cases, checked_cycles);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
