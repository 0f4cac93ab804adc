// d_cosim wrapper: vlnggen reorders ports, so one vector each way.
module calib_cosim (
    input  logic [3:0] inputs,
    output logic [7:0] outputs
);

    logic [4:0] trim;
    logic       cal;
    logic       done;
    logic       mute;

    calib calib (
        .clk  (inputs[0]),
        .rst_n(inputs[1]),
        .start(inputs[2]),
        .disc (inputs[3]),
        .trim (trim),
        .cal  (cal),
        .done (done),
        .mute (mute)
    );

    assign outputs = {mute, done, cal, trim};

endmodule
