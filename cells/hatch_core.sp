* HATCH core: the five leaves wired, with estimated wire loads until layout
* IB_DLY is left unused: the delay line runs from the oscillator's own VSN/VSP, so its
* mirror output is tied to VSS, where it carries no current.
* VCTL_HEAD (the header's output in hatch_bias) and VCTL (the control blocks' supply), and VSTC
* (the control blocks' storage-side supply) are separate ports so that a bench can meter the
* control power; the top ties VCTL to VCTL_HEAD and VSTC to VSTORE.

.subckt hatch_core VIN VSTORE VSTC VCTL_HEAD VCTL VSS PD ACQ FC5 FC4 FC3 FC2 FC1 FC0 WC1 WC0
+ SEG1 SEG0 SCK CMP

* LEAVES
Xbias VSTC VIN VSS PD ib_osc VSS VCTL_HEAD hatch_bias
Xosc VCTL VSS PD ib_osc FC5 FC4 FC3 FC2 FC1 FC0 clk vsn vsp hatch_osc
Xclkgen VCTL VSTC VSS PD ACQ clk vsn vsp WC1 WC0 ba bb ga_n gb_n SCK sen sclk hatch_clkgen
Xpwr VIN VSTORE VSS PD ba bb ga_n gb_n SEG1 SEG0 hatch_pwr
Xsense VCTL VSTC VSS VIN sen sclk CMP hatch_sense

* WIRE LOADS
* about 0.1 fF per um of minimum-width metal over substrate and neighbours
Xw_ib ib_osc VSS cparasitic c=3f
Xw_clk clk VSS cparasitic c=5f
Xw_vsn vsn VSS cparasitic c=10f
Xw_vsp vsp VSS cparasitic c=10f
* phases run about 150 um to the power stage
Xw_ba ba VSS cparasitic c=15f
Xw_bb bb VSS cparasitic c=15f
Xw_ga ga_n VSS cparasitic c=15f
Xw_gb gb_n VSS cparasitic c=15f
Xw_sen sen VSS cparasitic c=5f
Xw_sclk sclk VSS cparasitic c=5f
Xw_cmp CMP VSS cparasitic c=5f
Xw_sck SCK VSS cparasitic c=5f
* sensor input taps VIN about 100 um from the pad side
Xw_vin_sense VIN VSS cparasitic c=10f
* control supply runs about 300 um to the oscillator, clock generator and comparator
Xw_vctl VCTL VSS cparasitic c=30f
.ends hatch_core
