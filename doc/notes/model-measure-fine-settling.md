# Model measurement: DCO settling after a fine-code change

In the DCO table runs at tt and 27 C, a fine-code step of 127 codes at band 3 moved the period for about 15 ns before it held within 0.05%, while a band step settled in two cycles. vbp and vbn follow a change of the DAC current with a time constant near 3.5 ns, and vbn, which is fed through the copy branch (xmp_copy, xmn_copy), is the slower of the two. The same recovery follows every start of the ring, and after a start the period still drifts by about 0.2% over the next 100 ns.

The table runs therefore keep the ring running through all of their points, change the fine code only inside the bands whose fine law is measured, and wait 10 ns plus two cycles after each fine change. Each window is checked for a settled period (its two halves within 1%, above the scatter of single periods, which reaches 0.5% in the slowest bands at ss and -40 C), and a run that fails is repeated once with twice the settling time.
