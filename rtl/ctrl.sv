module ctrl (
    input  logic       RANGE,
    input  logic [4:0] TRIM,
    output logic       G40,
    output logic       G40B,
    output logic       SGN,
    output logic       SGNB,
    output logic [3:0] MAG,
    output logic [3:0] MAGB
);

    // range decode
    assign G40  = RANGE;
    assign G40B = ~RANGE;

    // offset binary to sign-magnitude
    assign SGN  = TRIM[4];
    assign SGNB = ~TRIM[4];
    assign MAG  = TRIM[4] ? TRIM[3:0] : ~TRIM[3:0];
    assign MAGB = ~MAG;

endmodule
