* Photodiode and pad on IN; the bench drives the photocurrent into IN itself
.subckt photodiode IN VSS
Cjunction IN VSS 0.25p
Cpad IN VSS 0.15p
.ends photodiode

* Wafer-sort probe: pad alone
.subckt sort_pad IN VSS
Cpad IN VSS 0.15p
.ends sort_pad
