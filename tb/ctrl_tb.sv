`timescale 1ns / 1ps

module ctrl_tb;

    // The RTL has no delays, so these times only order the pin changes and the checks.
    localparam time EDGE = 1ns;
    localparam time SETTLE = 5ns;

    logic       range_pin;
    logic [4:0] trim_pin;
    logic       g40, g40b, sgn, sgnb;
    logic [3:0] mag, magb;

    int failures = 0;
    int vectors = 0;

    ctrl dut (
        .RANGE(range_pin),
        .TRIM(trim_pin),
        .G40(g40),
        .G40B(g40b),
        .SGN(sgn),
        .SGNB(sgnb),
        .MAG(mag),
        .MAGB(magb)
    );

    // reference model
    // The DAC level of a code is (code - 15.5) LSB. The sign is that of the level and the
    // magnitude is |level| - 1/2, worked in half LSB so that it stays an integer.
    function automatic logic expected_sign(input int code);
        int level = 2 * code - 31;
        return level > 0;
    endfunction

    function automatic logic [3:0] expected_magnitude(input int code);
        int level = 2 * code - 31;
        int size = (level < 0) ? -level : level;
        return 4'((size - 1) / 2);
    endfunction

    task automatic compare(input string name, input logic [3:0] actual, input logic [3:0] wanted,
                           input int code, input logic range_bit);
        if ($isunknown(actual)) begin
            failures++;
            $display("unknown: %s = %b at RANGE = %b, TRIM = %0d", name, actual, range_bit, code);
        end else if (actual !== wanted) begin
            failures++;
            $display("mismatch: %s = %b, expected %b at RANGE = %b, TRIM = %0d",
                     name, actual, wanted, range_bit, code);
        end
    endtask

    task automatic check(input int code, input logic range_bit);
        logic       sign = expected_sign(code);
        logic [3:0] size = expected_magnitude(code);
        vectors++;
        compare("G40", {3'b000, g40}, {3'b000, range_bit}, code, range_bit);
        compare("G40B", {3'b000, g40b}, {3'b000, !range_bit}, code, range_bit);
        compare("SGN", {3'b000, sgn}, {3'b000, sign}, code, range_bit);
        compare("SGNB", {3'b000, sgnb}, {3'b000, !sign}, code, range_bit);
        compare("MAG", mag, size, code, range_bit);
        compare("MAGB", magb, 4'd15 - size, code, range_bit);
    endtask

    task automatic apply(input int code, input logic range_bit);
        #EDGE;
        range_pin = range_bit;
        trim_pin = 5'(code);
        #SETTLE;
    endtask

    task automatic float_pins(input logic level);
        #EDGE;
        range_pin = level;
        trim_pin = {5{level}};
        #SETTLE;
    endtask

    initial begin
        // every range and trim vector, in code order and then in reverse
        for (int range_bit = 0; range_bit < 2; range_bit++) begin
            for (int code = 0; code < 32; code++) begin
                apply(code, 1'(range_bit));
                check(code, 1'(range_bit));
            end
        end
        for (int index = 63; index >= 0; index--) begin
            apply(index % 32, 1'(index / 32));
            check(index % 32, 1'(index / 32));
        end

        // reset test
        // Every vector is reached from pins that are unknown (X) and from pins left open (Z).
        // Outputs are not judged while the pins are unknown, only once they are driven.
        for (int index = 0; index < 64; index++) begin
            float_pins(1'bx);
            apply(index % 32, 1'(index / 32));
            check(index % 32, 1'(index / 32));
            float_pins(1'bz);
            apply(index % 32, 1'(index / 32));
            check(index % 32, 1'(index / 32));
        end

        $display("vectors = %0d", vectors);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
