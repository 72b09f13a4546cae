// Laoring test-mode logic

module laoring_testmode (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [8:1]        q,
    output logic              test_en,
    output logic              int_rst,
    output logic              kick,
    output logic              valid,
    output logic signed [7:0] code
);

    localparam int RESET_CLOCKS = 8;
    localparam int WAIT_CLOCKS = 8;
    localparam int BLOCK = 16;
    localparam int BLOCKS = 16;
    localparam int ITERATIONS = 12;

    // Angles count pi / 8192. A magnitude below MIN_MAGNITUDE (the CORDIC gain of
    // 1.647 included) means a ring of less than about 0.8 LSB, so no code is valid.
    localparam int ANGLE_PI = 8192;
    localparam int MIN_MAGNITUDE = 1024;

    typedef enum logic [2:0] {IDLE, RESET, KICK, SETTLE, ACQUIRE, ROTATE, DONE} state_t;

    state_t state;
    logic [8:0] count;
    logic [8:1] q_sampled;
    logic signed [3:0] level;
    logic signed [6:0] block_re, block_im;
    logic signed [6:0] previous_re, previous_im;
    logic signed [15:0] sum_re, sum_im;
    logic signed [19:0] x, y;
    logic signed [15:0] angle;
    logic [3:0] step;

    // Sample the quantizer mid-clock
    // The comparators decide just after the rising edge and hold through the low half.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_sampled <= '0;
        end else begin
            q_sampled <= q;
        end
    end

    // Count ones into a signed level
    always_comb begin
        level = -4'sd4;
        for (int bit_index = 1; bit_index <= 8; bit_index++) begin
            level = level + {3'b000, q_sampled[bit_index]};
        end
    end

    // Demodulate by 1, -j, -1, j
    logic signed [6:0] next_re, next_im;
    logic [1:0] quarter;
    assign quarter = count[1:0];
    always_comb begin
        next_re = block_re;
        next_im = block_im;
        case (quarter)
            2'd0: next_re = block_re + 7'(level);
            2'd1: next_im = block_im - 7'(level);
            2'd2: next_re = block_re - 7'(level);
            default: next_im = block_im + 7'(level);
        endcase
    end

    // Multiply by the previous block's conjugate
    logic signed [15:0] product_re, product_im;
    always_comb begin
        product_re = 16'(next_re) * 16'(previous_re) + 16'(next_im) * 16'(previous_im);
        product_im = 16'(next_im) * 16'(previous_re) - 16'(next_re) * 16'(previous_im);
    end

    // Arctangent table
    function automatic logic signed [15:0] arctangent(input logic [3:0] index);
        case (index)
            4'd0: return 16'sd2048;
            4'd1: return 16'sd1209;
            4'd2: return 16'sd639;
            4'd3: return 16'sd324;
            4'd4: return 16'sd163;
            4'd5: return 16'sd81;
            4'd6: return 16'sd41;
            4'd7: return 16'sd20;
            4'd8: return 16'sd10;
            4'd9: return 16'sd5;
            4'd10: return 16'sd3;
            default: return 16'sd1;
        endcase
    endfunction

    // Scale the angle to a code
    // code = round(angle * 100 / 8192), one code per 0.125 % of fs/4.
    logic signed [23:0] scaled;
    always_comb begin
        scaled = 24'(angle) * 24'sd100 + 24'sd4096;
    end

    // Sequence the test
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            test_en <= 1'b0;
            int_rst <= 1'b0;
            kick <= 1'b0;
            valid <= 1'b0;
            code <= '0;
            block_re <= '0;
            block_im <= '0;
            previous_re <= '0;
            previous_im <= '0;
            sum_re <= '0;
            sum_im <= '0;
            x <= '0;
            y <= '0;
            angle <= '0;
            step <= '0;
        end else begin
            case (state)
                IDLE: begin
                    valid <= 1'b0;
                    if (start) begin
                        state <= RESET;
                        test_en <= 1'b1;
                        int_rst <= 1'b1;
                        count <= '0;
                    end
                end

                RESET: begin
                    count <= count + 9'd1;
                    if (count == 9'(RESET_CLOCKS - 1)) begin
                        state <= KICK;
                        int_rst <= 1'b0;
                        kick <= 1'b1;
                    end
                end

                KICK: begin
                    state <= SETTLE;
                    kick <= 1'b0;
                    count <= '0;
                end

                SETTLE: begin
                    count <= count + 9'd1;
                    if (count == 9'(WAIT_CLOCKS - 1)) begin
                        state <= ACQUIRE;
                        count <= '0;
                        block_re <= '0;
                        block_im <= '0;
                        sum_re <= '0;
                        sum_im <= '0;
                    end
                end

                ACQUIRE: begin
                    count <= count + 9'd1;
                    if (count[3:0] == 4'(BLOCK - 1)) begin
                        block_re <= '0;
                        block_im <= '0;
                        previous_re <= next_re;
                        previous_im <= next_im;
                        if (count[8:4] != 5'd0) begin
                            sum_re <= sum_re + product_re;
                            sum_im <= sum_im + product_im;
                        end
                    end else begin
                        block_re <= next_re;
                        block_im <= next_im;
                    end
                    if (count == 9'(BLOCK * BLOCKS - 1)) begin
                        state <= ROTATE;
                        step <= '0;
                        count <= '0;
                    end
                end

                ROTATE: begin
                    // Fold the left half plane first, so the iterations cover +-pi/2.
                    if (step == 4'd0 && count == 9'd0) begin
                        count <= 9'd1;
                        if (sum_re < 0) begin
                            x <= -20'(sum_re);
                            y <= -20'(sum_im);
                            angle <= (sum_im < 0) ? -16'(ANGLE_PI) : 16'(ANGLE_PI);
                        end else begin
                            x <= 20'(sum_re);
                            y <= 20'(sum_im);
                            angle <= '0;
                        end
                    end else begin
                        if (y < 0) begin
                            x <= x - (y >>> step);
                            y <= y + (x >>> step);
                            angle <= angle - arctangent(step);
                        end else begin
                            x <= x + (y >>> step);
                            y <= y - (x >>> step);
                            angle <= angle + arctangent(step);
                        end
                        step <= step + 4'd1;
                        if (step == 4'(ITERATIONS - 1)) begin
                            state <= DONE;
                        end
                    end
                end

                DONE: begin
                    if (!valid) begin
                        code <= 8'(scaled >>> 13);
                        valid <= (x >= 20'(MIN_MAGNITUDE));
                    end
                    if (!start) begin
                        state <= IDLE;
                        test_en <= 1'b0;
                        valid <= 1'b0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
