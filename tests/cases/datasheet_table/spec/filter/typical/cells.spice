* The cells of bench filter
* biquad_hq, extracted by Magic
.subckt biquad_hq s out
.ends
* ccii
.subckt ccii y x z
.ends
