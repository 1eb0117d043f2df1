model noise: input-referred noise density of the channel up to 20 GHz
.include benches/lib/channel.sp
.include benches/lib/photodiode.sp

* LIGHT
xpd in 0 photodiode
iin 0 in dc 20u ac 1

.control
set wr_singlescale
set wr_vecnames
op
noise v(outp,outn) iin dec 20 1meg 20g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
