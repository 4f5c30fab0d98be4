// Stand-in logic top for the behavioural loop
`timescale 1ps/1ps
module standin_top (
    input ref_clk, input rst_n, input early, input g, input r,
    input [9:0] dac_preset, input [4:0] band_preset, input [4:0] ratio_set,
    output [9:0] dac, output [4:0] band, output en, output overrun, output phase
);
    wire [4:0] trim, ratio;
    wire cal, freerun, enb, tc, count, mc;

    wire rst;

    // Track mode from the presets, written through the register bus
    ctrl_preset control (
        .ref_clk(ref_clk), .rst_n(rst_n), .early(early), .overrun(overrun), .phase(phase), .count(count),
        .mode(2'd2), .dac_preset(dac_preset), .band_preset(band_preset), .trim_preset(5'd16), .ratio_set(ratio_set),
        .dac(dac), .band(band), .trim(trim), .cal(cal), .freerun(freerun), .ratio(ratio), .enb(enb), .rst(rst)
    );

    restart_standin restart (
        .ref_clk(ref_clk), .tc(tc), .freerun(freerun), .cal(cal), .g(g), .r(r),
        .en(en), .overrun(overrun), .phase(phase)
    );

    divider_standin divider (
        .clk(g), .load(en), .ratio4(ratio[4]), .ratio3(ratio[3]), .ratio2(ratio[2]), .ratio1(ratio[1]),
        .ratio0(ratio[0]), .tc(tc), .count(count), .mc(mc)
    );
endmodule
