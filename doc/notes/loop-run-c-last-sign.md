# Loop bench: run C judged a sign retimed after its end

Seen: run C at ss reported one retimed sign against the measured phase error (sign_errors 1), so correction_ok was 0, while every sign in the waveform agreed.

Cause: the last feedback edge of the run is retimed on the falling reference edge after it, which comes after the transient ends. Reading the sign there took the last sample, which still held the sign of the edge before.

Fix: a sign is judged only where its retiming time lies inside the waveform. A test cuts a run short and checks that its last edge is left out.
