# DCO: zero-current state through the cascode bias

The first cascoded DAC took its cascode gate voltage from vbn. At tt and -40 C the operating point came out with vbp at 1.58 V and vbn at 0.30 V, so the fixed part and the DAC carried almost no current, and the tuning bench read band 0 about 9% slow at that temperature.

vbn is made from the current that the cascodes themselves pass (through mp_sum, mp_copy and mn_copy), so the loop had a second, nearly dead operating point and the solver could land on it.

The cascode gates now sit on vcas, made by a separate 2.5 uA branch (xmn_cbref, xmp_cb, xmp_cbcopy, xmn_casb) that depends only on ibias. The operating point was checked at tt, ss and ff at -40, 27 and 125 C with the bias block: vcas is 1.01 to 1.11 V and every unit array sits at 0.23 V or more.
