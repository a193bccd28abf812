RF path third-order intermodulation behind a 4 kohm biquad output

* Source resistance of the biquad output, a side
.param rsrc=4k
.include rf_im3_path.spice
.end
