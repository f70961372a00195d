// Mode decoder testbench

`timescale 1ns / 1ps

module mode_decoder_tb;

    reg        clk = 1'b0;
    reg        rst_n = 1'b1;
    reg        load = 1'b0;
    reg  [2:0] code = 3'b000;
    reg  [1:0] path_on = 2'b00;
    reg        raw = 1'b0;
    reg  [5:0] mode = 6'b000000;
    wire [2:0] en_a;
    wire [2:0] en_b;

    // Expected enables, path B in bits 5:3 and path A in bits 2:0
    reg  [5:0] expected = 6'b000000;
    reg  [8*40-1:0] step = "start";

    integer count;
    integer index;
    integer hold;

    mode_decoder dut (
        .clk(clk),
        .rst_n(rst_n),
        .load(load),
        .code(code),
        .path_on(path_on),
        .raw(raw),
        .mode(mode),
        .en_a(en_a),
        .en_b(en_b)
    );

    // Build the six enables one segment at a time
    function automatic [5:0] truth(input raw_in, input [1:0] path_in, input [2:0] code_in, input [5:0] mode_in);
        integer path;
        integer weight;
        begin
            truth = 6'b000000;
            for (path = 0; path < 2; path = path + 1) begin
                for (weight = 0; weight < 3; weight = weight + 1) begin
                    case ({raw_in, path_in[path]})
                        2'b10, 2'b11: truth[3 * path + weight] = mode_in[3 * path + weight];
                        2'b01:        truth[3 * path + weight] = code_in[weight];
                        default:      truth[3 * path + weight] = 1'b0;
                    endcase
                end
            end
        end
    endfunction

    // Compare the enables with the model
    task automatic check;
        begin
            if ({en_b, en_a} !== expected) begin
                $display("mode_decoder_tb: FAIL after %0s at %0d ns: rst_n=%b load=%b raw=%b path_on=%b code=%b mode=%b",
                         step, $time, rst_n, load, raw, path_on, code, mode);
                $display("mode_decoder_tb: expected en_a=%b en_b=%b, got en_a=%b en_b=%b",
                         expected[2:0], expected[5:3], en_a, en_b);
                $fatal(1, "mode_decoder_tb: wrong enable");
            end
        end
    endtask

    // Give one clock period and check after both edges
    // The model takes the load at the rising edge as the register should.
    task automatic cycle;
        begin
            #5 clk = 1'b1;
            if (!rst_n)
                expected = 6'b000000;
            else if (load)
                expected = truth(raw, path_on, code, mode);
            #1 check;
            #4 clk = 1'b0;
            #1 check;
        end
    endtask

    // Load one set of inputs and check the result
    task automatic load_inputs(input raw_in, input [1:0] path_in, input [2:0] code_in, input [5:0] mode_in);
        begin
            raw = raw_in;
            path_on = path_in;
            code = code_in;
            mode = mode_in;
            load = 1'b1;
            cycle;
            load = 1'b0;
        end
    endtask

    initial begin
        // Start in reset
        step = "power-up reset";
        rst_n = 1'b0;
        #1 check;
        cycle;
        #2 rst_n = 1'b1;
        cycle;
        $display("mode_decoder_tb: power-up reset passed");

        // Load every code with every path_on
        count = 0;
        for (index = 0; index < 32; index = index + 1) begin
            step = "code load";
            load_inputs(1'b0, index[4:3], index[2:0], ~index[5:0]);
            count = count + 1;
        end
        $display("mode_decoder_tb: %0d codes with every path_on passed", count);

        // Load every raw mode
        // Set code and path_on against the mode so that a decoder reading them in raw fails.
        count = 0;
        for (index = 0; index < 64; index = index + 1) begin
            step = "raw load";
            load_inputs(1'b1, ~index[1:0], ~index[2:0], index[5:0]);
            count = count + 1;
        end
        $display("mode_decoder_tb: %0d raw modes passed", count);

        // Assert reset in the middle of a load
        // Reset drops in the low clock phase before the load edge on even
        // passes and in the high phase after it on odd ones, never with an edge.
        count = 0;
        for (index = 0; index < 8; index = index + 1) begin
            step = "load before reset";
            load_inputs(1'b1, 2'b00, 3'b000, 6'b111111 ^ (index[5:0] << 1));
            step = "reset during load";
            raw = index[1];
            path_on = 2'b11;
            code = 3'b111 ^ index[2:0];
            mode = 6'b101101;
            load = 1'b1;
            if (index[0]) begin
                #5 clk = 1'b1;
                expected = truth(raw, path_on, code, mode);
                #1 check;
            end
            #2 rst_n = 1'b0;
            expected = 6'b000000;
            #1 check;
            if (index[0]) begin
                #1 clk = 1'b0;
                #1 check;
            end
            step = "clocks in reset";
            for (hold = 0; hold < 3; hold = hold + 1) begin
                mode = ~mode;
                code = ~code;
                cycle;
            end
            step = "reset release";
            rst_n = 1'b1;
            #1 check;
            step = "load after reset";
            load_inputs(1'b0, 2'b11, index[2:0], 6'b000000);
            count = count + 1;
        end
        $display("mode_decoder_tb: %0d resets during a load passed", count);

        // Hold load low over every input
        count = 0;
        for (index = 0; index < 16; index = index + 1) begin
            step = "load before hold";
            load_inputs(1'b1, 2'b00, 3'b000, index * 6'd5 + 6'd1);
            step = "hold with load low";
            for (hold = 0; hold < 128; hold = hold + 1) begin
                raw = hold[6];
                path_on = hold[1:0];
                code = hold[4:2];
                mode = hold[5:0] ^ expected;
                cycle;
                count = count + 1;
            end
        end
        $display("mode_decoder_tb: %0d edges with load low passed", count);

        $display("mode_decoder_tb: PASS");
        $finish(0);
    end

endmodule
