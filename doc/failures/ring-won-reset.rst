won set late behind the reset
=============================

The first ring took the won reset from the C-element that detects both
requests low. That node only falls once both requests are high, so on a round
with a clear winner the reset input of the won latch was still asserted when ga
rose, and won stayed low until the later request arrived and the reset had
dropped through two more gates. The typical stage bench (handshake with
shifter_pair and two inverter chains, reference supply 20 mV low) showed ga to
won at about 200 ps.

The reset now drops on the first request through a NOR of ra and rb, two gate
delays after the request and ahead of ga, and still waits for ra, rb and ga to
be low before it rises again.
