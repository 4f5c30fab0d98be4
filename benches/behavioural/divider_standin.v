// Prescaler and counter stand-in
`timescale 1ps/1ps
module divider_standin (
    input clk, input load,
    input ratio4, input ratio3, input ratio2, input ratio1, input ratio0,
    output reg tc, output reg count, output mc
);
    reg [5:0] cycle = 6'd63;
    reg [1:0] terminal = 2'd0;

    initial begin
        tc = 1'b0;
        count = 1'b0;
    end

    wire [5:0] ratio = {1'b0, ratio4, ratio3, ratio2, ratio1, ratio0};

    assign mc = 1'b0;

    // Count g falls; reload on the fall after the terminal count
    always @(negedge clk) begin
        if (cycle >= ratio) cycle <= #80 6'd1;
        else cycle <= #80 cycle + 6'd1;
    end

    always @(cycle) tc = (cycle == ratio);

    // Toggle count every two terminal counts
    always @(posedge tc) begin
        terminal <= terminal + 2'd1;
        if (terminal[0]) count <= !count;
    end
endmodule
