// d_cosim wrapper: vlnggen reorders ports, so one vector each way.
module calib_cosim (
    input  logic [3:0] inputs,
    output logic [6:0] outputs
);

    logic [4:0] trim;
    logic       cal;
    logic       done;

    calib calib (
        .clk  (inputs[0]),
        .rst_n(inputs[1]),
        .start(inputs[2]),
        .disc (inputs[3]),
        .trim (trim),
        .cal  (cal),
        .done (done)
    );

    assign outputs = {done, cal, trim};

endmodule
