* The cells of bench replica
* ccii
.subckt ccii y x z
.ends
