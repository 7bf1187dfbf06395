* noise.sp
* ----------------------------------------------------------------------------
* noise.sp    input-referred noise of the buffer
* ----------------------------------------------------------------------------

.include noise_fixture.spice
.include reference_copy.spice

* The per-device split is bench/noise_split.sp (make noise-split), because
* the extracted core names its devices afresh
.control
op
let iref_ua = @m.xmcopy.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

noise v(out) vin lin 1 1meg 1meg
let vn_1mhz_nv = inoise_spectrum*1e9
echo "vn_1mhz_nv = $&vn_1mhz_nv"

* Spectrum for the datasheet plots, from the plot ahead of the integrated noise
noise v(out) vin dec 20 10 100meg
setplot previous
wrdata noise.dat inoise_spectrum
.endc

.end
