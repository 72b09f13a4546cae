// Test-mode logic testbench

`timescale 1ns / 1ps

module laoring_testmode_tb;

    localparam real PERIOD = 83.333;
    localparam real PI = 3.14159265358979;
    localparam int TIMEOUT_CLOCKS = 400;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic [8:1] q = 8'b0000_1111;
    logic test_en, int_rst, kick, valid;
    logic signed [7:0] code;

    int mismatches = 0;
    int cases = 0;
    int int_rst_width = 0;
    int kick_width = 0;
    int int_rst_high = 0;
    int kick_high = 0;

    laoring_testmode dut (
        .clk(clk), .rst_n(rst_n), .start(start), .q(q),
        .test_en(test_en), .int_rst(int_rst), .kick(kick), .valid(valid), .code(code)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // Thermometer bits of a signed level
    function automatic logic [8:1] thermometer(input int level);
        logic [8:1] bits;
        for (int k = 1; k <= 8; k++) begin
            bits[k] = (k <= level + 4);
        end
        return bits;
    endfunction

    // Quantize a ring sample to nine levels
    function automatic int quantize(input real value);
        int level;
        level = $rtoi(value + 4.5) - 4;
        if (value + 4.5 < 0.0) level = -4;
        if (level > 4) level = 4;
        if (level < -4) level = -4;
        return level;
    endfunction

    // Report one comparison
    task automatic expect_value(input string name, input int got, input int want, input int tolerance);
        cases++;
        if (got < want - tolerance || got > want + tolerance) begin
            mismatches++;
            $display("MISMATCH %s: got %0d, expected %0d +- %0d", name, got, want, tolerance);
        end else begin
            $display("ok       %s: %0d", name, got);
        end
    endtask

    // Compare every bit, unknown and floating ones included
    task automatic expect_bits(input string name, input logic [7:0] got, input logic [7:0] want);
        cases++;
        if (got !== want) begin
            mismatches++;
            $display("MISMATCH %s: got %b, expected %b", name, got, want);
        end else begin
            $display("ok       %s: %b", name, got);
        end
    endtask

    // Check every output against its reset value
    task automatic expect_reset_outputs(input string name);
        expect_bits({name, " test_en"}, {7'b0, test_en}, 8'b0);
        expect_bits({name, " int_rst"}, {7'b0, int_rst}, 8'b0);
        expect_bits({name, " kick"}, {7'b0, kick}, 8'b0);
        expect_bits({name, " valid"}, {7'b0, valid}, 8'b0);
        expect_bits({name, " code"}, code, 8'b0);
    endtask

    // Measure the widths of int_rst and kick in clocks
    always @(negedge clk) begin
        if (int_rst === 1'b1) begin
            int_rst_high++;
        end else if (int_rst_high != 0) begin
            int_rst_width = int_rst_high;
            int_rst_high = 0;
        end
        if (kick === 1'b1) begin
            kick_high++;
        end else if (kick_high != 0) begin
            kick_width = kick_high;
            kick_high = 0;
        end
    end

    // Run the test sequence on a synthetic ring
    // The ring starts at the kick with the given relative offset from fs/4,
    // amplitude in LSB and decay per clock.
    task automatic run_ring(input string name, input real offset, input real amplitude, input real decay,
                            input int want_code, input int tolerance, input logic want_valid);
        int clocks;
        int sample;
        bit ringing;
        real value;
        ringing = 0;
        sample = 0;
        clocks = 0;
        int_rst_width = 0;
        kick_width = 0;
        start = 1'b1;
        while (!valid && clocks < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            if (kick) ringing = 1;
            #10;
            if (ringing) begin
                value = amplitude * (decay ** sample) * $cos(2.0 * PI * 0.25 * (1.0 + offset) * sample + 0.7);
                q = thermometer(quantize(value));
                sample++;
            end else begin
                q = thermometer(0);
            end
            clocks++;
            // A code must not be valid before the 273 clocks of the sequence have passed.
            if (valid && clocks < 273) begin
                expect_value({name, " early valid"}, clocks, 273, 0);
            end
        end
        expect_value({name, " int_rst clocks"}, int_rst_width, 8, 0);
        expect_value({name, " kick clocks"}, kick_width, 1, 0);
        expect_bits({name, " valid"}, {7'b0, valid}, {7'b0, want_valid});
        if (want_valid) begin
            expect_bits({name, " code known"}, code ^ code, 8'b0);
            expect_value({name, " code"}, int'(code), want_code, tolerance);
        end
        start = 1'b0;
        repeat (3) @(posedge clk);
        expect_bits({name, " test_en cleared"}, {7'b0, test_en}, 8'b0);
    endtask

    // Reset the logic in the middle of an acquisition
    task automatic reset_during_acquisition();
        int clocks;
        start = 1'b1;
        clocks = 0;
        while (kick !== 1'b1 && clocks < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            clocks++;
        end
        repeat (100) begin
            @(posedge clk);
            #10;
            q = thermometer(quantize(3.0 * $cos(2.0 * PI * 0.25 * clocks)));
            clocks++;
        end
        rst_n = 1'b0;
        #1;
        expect_reset_outputs("reset during acquisition");
        repeat (2) @(posedge clk);
        start = 1'b0;
        q = thermometer(0);
        rst_n = 1'b1;
        @(posedge clk);
        #10;
        expect_reset_outputs("after reset during acquisition");
        repeat (2) @(posedge clk);
    endtask

    initial begin
        $display("Test-mode logic on synthetic rings");
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        @(posedge clk);

        // Check the sequence outputs after reset
        expect_reset_outputs("reset");

        // Rings of known offset
        run_ring("ring +2%", 0.02, 3.0, 1.0, 16, 0, 1'b1);
        run_ring("ring -3%", -0.03, 3.0, 1.0, -24, 0, 1'b1);
        run_ring("ring 0%", 0.0, 3.0, 1.0, 0, 0, 1'b1);
        run_ring("ring +0.5%", 0.005, 3.0, 1.0, 4, 0, 1'b1);
        run_ring("ring -1%", -0.01, 2.5, 1.0, -8, 0, 1'b1);
        run_ring("ring +12%", 0.12, 3.0, 1.0, 96, 2, 1'b1);
        run_ring("ring -12%", -0.12, 3.0, 1.0, -96, 2, 1'b1);
        run_ring("decaying ring +1%", 0.01, 3.5, 0.997, 8, 1, 1'b1);

        // A reset mid-acquisition leaves known outputs and a working sequence
        reset_during_acquisition();
        run_ring("ring +1% after reset", 0.01, 3.0, 1.0, 8, 0, 1'b1);

        // A dead resonator gives no valid code
        run_ring("no ring", 0.0, 0.0, 1.0, 0, 0, 1'b0);
        run_ring("small ring", 0.01, 0.4, 1.0, 0, 0, 1'b0);

        $display("%0d checks", cases);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
