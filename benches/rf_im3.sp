RF path third-order intermodulation, tones at 10 and 12.5 MHz

* Source resistance of the biquad output, a side
.param rsrc=2k
.include rf_im3_path.spice
.end
