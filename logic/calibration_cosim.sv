// Calibration co-simulation wrapper

module calibration_cosim (
    input  logic [3:0] inputs,
    output logic [7:0] outputs
);

    // Pack ports into one vector each
    // d_cosim maps the first node of a vector to its most significant bit,
    // so the instance lists SLOPE READY EN CLK and CAL_DONE CAL_SEL TRIM5..TRIM0.
    calibration core (
        .clk      (inputs[0]),
        .en       (inputs[1]),
        .ready    (inputs[2]),
        .slope    (inputs[3]),
        .trim     (outputs[5:0]),
        .cal_sel  (outputs[6]),
        .cal_done (outputs[7])
    );

endmodule
