Systematic skew between the requests
====================================

With equal source edges the MUTEX bench measured r2 about 1.9 ps after r1 at
typical. The two requests drove different pins of the same gates: ra the outer
and rb the inner input of the request NOR, and ra_b and rb_b the two inputs of
the C-element that detects both requests, whose Miller loads differ. The same
skew would appear between the chains as a crossing offset.

The handshake now contains a pin-swapped copy of each of those two gates, with
its output unused, so ra and rb, and ra_b and rb_b, see the same load.
