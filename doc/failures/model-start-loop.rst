Model hang with a dead rail and a missing Vlow
==============================================

The logic bench ran the real-number model with both the rail and Vlow at
0 V. Neither chain delivers an edge, so the conversion waits for start to
fall. When start fell, the model's round loop woke before the block that
disables it, found start low, went round again with no delay and passed its
wait at once, so simulation time stopped and Icarus looped.

Cause: the round loop ran forever and relied on being disabled from outside.

Fix: the loop runs while start is high. The case stays in the bench, which
now ends it by the controller's time-out with code 0 and invalid.
