* DIPSHA analog level

* signal path: samplers, amplifier, CMFB and bias
* aoutp/aoutn are the amplifier's own outputs and voutp/voutn the output nets; the level above
* joins them, and the loop bench breaks the loop between them.
.subckt dipsha_signal vinp vinn voutp voutn aoutp aoutn vcm iref
+ sx sx_b sxe sxe_b hx hx_b ex ex_b sy sy_b sye sye_b hy hy_b ey ey_b c1 c1_b c2 c2_b vdd vss

* channel samplers
xsx vinp vinn voutp voutn sxp sxn vsum sx sx_b sxe sxe_b hx hx_b vdd vss dipsha_sampler
xsy vinp vinn voutp voutn syp syn vsum sy sy_b sye sye_b hy hy_b vdd vss dipsha_sampler

* shared amplifier
xamp sxp sxn syp syn aoutp aoutn ex ex_b ey ey_b cmc vbp vbpc vbnc vbn vdd vss dipsha_amp

* common-mode feedback
xcmfb voutp voutn vcm vbref cmc c1 c1_b c2 c2_b vdd vss dipsha_cmfb

* bias generator
xbias iref vbp vbpc vbnc vbn vbref vsum vdd vss dipsha_bias

* estimated wire loads
* Each sampler sits beside its half of the amplifier, so the summing-node wires are short and
* the output and vsum wires run across both samplers.
cw_sxp sxp vss 5f
cw_sxn sxn vss 5f
cw_syp syp vss 5f
cw_syn syn vss 5f
cw_voutp voutp vss 40f
cw_voutn voutn vss 40f
cw_vinp vinp vss 30f
cw_vinn vinn vss 30f
cw_vsum vsum vss 30f
cw_vbp vbp vss 20f
cw_vbpc vbpc vss 20f
cw_vbnc vbnc vss 20f
cw_vbn vbn vss 20f
cw_vbref vbref vss 20f
.ends

* clock generator with the estimated wire loads of its phases
.subckt dipsha_timing ck rst_n trim_x trim_y sx sx_b sxe sxe_b hx hx_b ex ex_b sy sy_b sye sye_b hy hy_b
+ ey ey_b c1 c1_b c2 c2_b chy vdd vss
xclk ck rst_n trim_x trim_y sx sx_b sxe sxe_b hx hx_b ex ex_b sy sy_b sye sye_b hy hy_b ey ey_b
+ c1 c1_b c2 c2_b chy vdd vss dipsha_clkgen

* estimated wire loads of the phases
* The sampling-edge nets are routed as a matched pair, so they carry equal loads.
cw_sx sx vss 20f
cw_sx_b sx_b vss 20f
cw_sxe sxe vss 20f
cw_sxe_b sxe_b vss 20f
cw_hx hx vss 20f
cw_hx_b hx_b vss 20f
cw_sy sy vss 20f
cw_sy_b sy_b vss 20f
cw_sye sye vss 20f
cw_sye_b sye_b vss 20f
cw_hy hy vss 20f
cw_hy_b hy_b vss 20f
cw_ex ex vss 15f
cw_ex_b ex_b vss 15f
cw_ey ey vss 15f
cw_ey_b ey_b vss 15f
cw_c1 c1 vss 15f
cw_c1_b c1_b vss 15f
cw_c2 c2 vss 15f
cw_c2_b c2_b vss 15f
.ends

* clock generator with the signal path
.subckt dipsha_sha vinp vinn voutp voutn vcm iref ck rst_n trim_x trim_y chy vdd vss
xsignal vinp vinn voutp voutn voutp voutn vcm iref
+ sx sx_b sxe sxe_b hx hx_b ex ex_b sy sy_b sye sye_b hy hy_b ey ey_b c1 c1_b c2 c2_b vdd vss
+ dipsha_signal
xtiming ck rst_n trim_x trim_y sx sx_b sxe sxe_b hx hx_b ex ex_b sy sy_b sye sye_b hy hy_b ey ey_b
+ c1 c1_b c2 c2_b chy vdd vss dipsha_timing
.ends
