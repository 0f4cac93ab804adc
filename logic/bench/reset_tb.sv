// Reset test for calib in Icarus: every output bit must be known once reset is asserted, whatever the inputs.
`timescale 1ns / 1ps

module reset_tb;

    localparam int CASES = 5;
    localparam real PERIOD = 500.0;

    logic [CASES-1:0] clk;
    logic [CASES-1:0] rst_n;
    logic [CASES-1:0] start;
    logic [CASES-1:0] disc;
    logic [7:0]       outputs [CASES];

    for (genvar i = 0; i < CASES; i++) begin : dut
        logic [4:0] trim;
        logic       cal;
        logic       done;
        logic       mute;

        calib calib (
            .clk  (clk[i]),
            .rst_n(rst_n[i]),
            .start(start[i]),
            .disc (disc[i]),
            .trim (trim),
            .cal  (cal),
            .done (done),
            .mute (mute)
        );

        assign outputs[i] = {mute, done, cal, trim};
    end

    // clocks
    logic running = 1'b0;
    always #(PERIOD / 2) running = ~running;

    assign clk[0] = running;
    assign clk[1] = 1'b0;
    assign clk[2] = 1'bx;
    assign clk[3] = running;
    assign clk[4] = running;

    int unknowns = 0;
    int checks = 0;

    task automatic check(int index, string label);
        int count = 0;
        for (int b = 0; b < 8; b++)
            if (outputs[index][b] !== 1'b0 && outputs[index][b] !== 1'b1) count++;
        checks++;
        unknowns += count;
        if (count != 0)
            $display("UNKNOWN %s at %t: outputs %b", label, $time, outputs[index]);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        start = 'x;
        disc = 'x;
        rst_n = 'x;
        rst_n[3] = 1'b1;

        // reset out of an unknown level, clock running, stopped low, and unknown
        #(PERIOD * 3.1);
        rst_n[2:0] = '0;
        #1;
        check(0, "clock running, reset from unknown");
        check(1, "clock stopped, reset from unknown");
        check(2, "clock unknown, reset from unknown");

        // reset from a high level after the state has run with unknown inputs
        rst_n[3] = 1'b0;
        #1 check(3, "clock running, reset after unknown inputs");

        // unknown reset that settles low while the clock runs
        #(PERIOD * 2.3) rst_n[4] = 1'b0;
        #1 check(4, "clock running, late reset");

        // held in reset for several clock edges with unknown inputs
        repeat (5) @(negedge running);
        for (int i = 0; i < CASES; i++) check(i, $sformatf("case %0d, held in reset", i));

        // Once released with start low, an unknown discriminator must not reach the outputs.
        start[0] = 1'b0;
        start[3] = 1'b0;
        #(PERIOD / 8);
        rst_n[0] = 1'b1;
        rst_n[3] = 1'b1;
        repeat (10) begin
            @(negedge running);
            check(0, "released, start low, disc unknown");
            check(3, "released, start low, disc unknown");
        end

        $display("checks: %0d, each of 8 output bits", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
