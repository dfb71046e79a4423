* pa_stage with cascode_divider and the networks, one CW drive at 2.45 GHz from a 50 ohm source of
* available power pin_dbm (EMF amplitude sqrt(8*50*P)). The gate is biased from an ideal source
* through 4 kohm (the adaptive bias's Rg) at vg + rise: vg from pa_idle.sp, rise standing in for
* the adaptive bias. Figures over the last 10 whole periods of 100 ns: Pout is the fundamental into
* the 50 ohm load, PAE counts the drain feed and vdd (the divider). Run from benches/blocks as
* pa_idle.sp says.
.include ../../build/blocks/pa_header.spice
.include ../../build/blocks/pa_cells.spice
.include ../match_in.spice
.include ../match_out.spice
.param vg=0.797 rise=0 pin_dbm=0
Vfeed feed 0 {vdd}
Vdd vdd 0 {vdd}
Xdiv vdd vdd vcas 0 cascode_divider
Vb vb 0 {vg+rise}
Rb vb g 4k
Vsrc e 0 sin(0 {sqrt(8*50*1e-3*pow(10, pin_dbm/10))} 2.45e9 0 0 0)
Rsrc e src 50
Xin src rfin 0 match_in
Xpa rfin g d vcas 0 pa_stage
Xout d feed load 0 match_out
Rload load 0 50
* the drive level and the supply as node voltages, for the measures
Vpin npin 0 {pin_dbm}
.save v(npin) v(vdd) v(load) v(g) v(d) v(vcas) v(xpa.x) v(xpa.gi) i(vfeed) i(vdd) @m.xpa.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]
* step T0/128; data kept from 11 periods before the end
.tran 3.188776e-12 100e-9 95.510204e-9 3.188776e-12
.control
run
linearize
let n = length(time)
let lo = n - 1280
let hi = n - 1
let t = time[$&lo,$&hi]
let w = 2*pi*2.45e9
let vl = v(load)[$&lo,$&hi]
let vg_ = v(g)[$&lo,$&hi]
let vgi = v(xpa.gi)[$&lo,$&hi]
let vx = v(xpa.x)[$&lo,$&hi]
let vd = v(d)[$&lo,$&hi]
let vc = v(vcas)[$&lo,$&hi]
let idr = @m.xpa.xm2.msky130_fd_pr__nfet_g5v0d10v5[id][$&lo,$&hi]
let amp_l = 2*sqrt(mean(vl*cos(w*t))^2 + mean(vl*sin(w*t))^2)
let g_amp_v = 2*sqrt(mean(vg_*cos(w*t))^2 + mean(vg_*sin(w*t))^2)
let vcas_amp_v = 2*sqrt(mean(vc*cos(w*t))^2 + mean(vc*sin(w*t))^2)
let pout_w = amp_l^2/100
let pin_dbm = mean(v(npin))
let vdd_v = mean(v(vdd))
let pin_w = 1e-3*exp(ln(10)*pin_dbm/10)
let ifeed_ma = -1e3*mean(i(vfeed)[$&lo,$&hi])
let idd_ma = -1e3*mean(i(vdd)[$&lo,$&hi])
let pdc_mw = vdd_v*(ifeed_ma + idd_ma)
let pout_dbm = 10*log10(pout_w/1e-3)
let gain_db = pout_dbm - pin_dbm
let pae_pct = 100*(pout_w - pin_w)/(1e-3*pdc_mw)
let vcs_peak_v = vecmax(vx)
let vcs_min_v = vecmin(vx)
let vgs_peak_v = vecmax(abs(vgi))
let vgd_peak_v = vecmax(abs(vgi - vx))
let g_mean_v = mean(vg_)
let vd_max_v = vecmax(vd)
let vd_min_v = vecmin(vd)
let vcas_mean_v = mean(vc)
let id_peak_ma = 1e3*vecmax(idr)
print pin_dbm pout_dbm gain_db ifeed_ma idd_ma pae_pct vcs_peak_v vcs_min_v vgs_peak_v vgd_peak_v g_amp_v g_mean_v vd_max_v vd_min_v vcas_mean_v vcas_amp_v id_peak_ma
.endc
.end
