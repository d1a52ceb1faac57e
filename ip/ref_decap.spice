.subckt ref_decap vref vdda vddd vss

* vref
* about 5 ohm in series, near sqrt(L/C) for 1 nH of routing on 50 pF
xrref vref ref_plate vss rppd w=40u l=0.5u
xref_cap ref_plate vss cap_cmim w=182.5u l=182.5u

* vdda
* about 10 ohm for 20 pF
xranalog vdda analog_plate vss rppd w=20u l=0.5u
xanalog_cap analog_plate vss cap_cmim w=115.4u l=115.4u

* vddd
xrdigital vddd digital_plate vss rppd w=20u l=0.5u
xdigital_cap digital_plate vss cap_cmim w=115.4u l=115.4u

.ends ref_decap
