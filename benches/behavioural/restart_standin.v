// Restart stand-in
`timescale 1ps/1ps
module restart_standin (
    input ref_clk, input tc, input freerun, input cal, input g, input r,
    output en, output reg overrun, output reg phase
);
    reg request = 1'b0;
    reg retimed = 1'b0;
    reg cal_en = 1'b1;

    initial begin
        overrun = 1'b0;
        phase = 1'b0;
    end

    // Restart edge when phase is low, mid-window edge when high
    always @(posedge ref_clk) begin
        if (!phase) begin
            overrun <= #60 !retimed && !cal;
            request <= #60 1'b1;
            cal_en <= #60 1'b1;
        end else begin
            cal_en <= #60 1'b0;
        end
        phase <= #60 !phase;
    end

    // The window has started once g falls
    always @(negedge g)
        if (request) request <= #30 1'b0;

    // Retime tc on r falling; a pending request clears it
    // The request is checked again when the retimed value lands, because a
    // retime that lands after the request has cleared it would halt the
    // relaunched window for a whole window.
    reg sampled;
    always @(negedge r) begin
        sampled = tc;
        #120 if (!request) retimed = sampled;
    end
    always @(posedge request)
        retimed <= 1'b0;

    assign #40 en = freerun ? 1'b1 : cal ? cal_en : (request || !retimed);
endmodule
