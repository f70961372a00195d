// Mode decoder of the driver pair

module mode_decoder (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [2:0] code,
    input  wire [1:0] path_on,
    input  wire       raw,
    input  wire [5:0] mode,
    output reg  [2:0] en_a,
    output reg  [2:0] en_b
);

    // Pick the next enables
    // With raw low, a path that is on takes the code as its segment weights.
    wire [2:0] next_a = raw ? mode[2:0] : (path_on[0] ? code : 3'b000);
    wire [2:0] next_b = raw ? mode[5:3] : (path_on[1] ? code : 3'b000);

    // Register them on a load
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_a <= 3'b000;
            en_b <= 3'b000;
        end else if (load) begin
            en_a <= next_a;
            en_b <= next_b;
        end
    end

endmodule
