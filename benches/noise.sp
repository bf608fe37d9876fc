Tick-Bridge input-referred noise at gain 32
.include ../spice/tickbridge.spice
.include fixture.spice
xdut VDD_IP VSS_IP INP INN IBIAS SEL8 SEL32 PD CHOP OUT VREF tickbridge

.control
noise v(out,vref) vsig dec 20 10 10k
setplot noise1
write noise_density.raw inoise_spectrum
let vn_10hz_nv = inoise_spectrum[0]*1e9
let vn_1khz_nv = inoise_spectrum[40]*1e9
print vn_10hz_nv vn_1khz_nv
setplot noise2
let vn_in_uvrms = inoise_total*1e6
let vn_out_uvrms = onoise_total*1e6
print vn_in_uvrms vn_out_uvrms
.endc
.end
