# DAC fine headroom

The first two-level DAC was centred in a deck that used the kit's ngspice library, where p sat at 0.89 V. The header that signoff writes for tt uses the kit's combined models, which put every gate level about 0.08 V higher, so p sat at 0.975 V. The fine switches were standard NMOS, whose on drains sit a threshold below vdd (1.04 V) rather than at ictl. The fine slices therefore had 0.07 V of drain-source voltage at tt, and mismatch pushed some of them out of saturation. Over the first five samples of `signoff sim signoff/pll.toml dac --corner tt --samples 12 -j 1` (schematic) the largest carry read 1.18 to 2.06 LSB and 5.7 to 7.6 ps, and a fine carry read down to -7.1 LSB (527 to 528, sample 3, where one fine group's drain sat 0.035 V above p). The run was stopped there.

A first fix tied the fine slices' gate to nc and let the lvt threshold set p, 0.30 V above m. The fine slices then had room, but the column slices sat near the edge of saturation, and at nominal tt the column carries spread from 0.75 LSB (to column 4) to 1.16 LSB (to columns 1 and 7) in the ring deck with signoff's header.

The fine switches are now lvt, which lets an on drain follow ictl (1.12 V at tt), and the resistors were reduced to 3.6 µm and 1.0 µm, which puts m at 0.38 V and p at 0.80 V. In the ring deck with signoff's tt header the carries read 0.91 to 1.09 LSB without mismatch, and 0.84 to 1.15 LSB over four mismatch headers of the stopped run.
