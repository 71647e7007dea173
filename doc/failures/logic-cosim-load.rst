Co-simulation library not loaded
================================

ngspice does not expand ``$ROOT`` in the ``simulation`` string of a d_cosim model, and ``${ROOT}`` stops numparam with "Cannot compute substitute". When the library cannot be opened, d_cosim prints "Cannot open shared library" and the transient still runs with every logic output held at 0. This was seen by running ``benches/cosim_smoke.sp`` with the token left in place. In that run the first version of the deck reported only the code failures, because the timing measures failed and the checks built on them were skipped.

Every measured time in the deck is now set to -1 before its measure, so a missing event fails its check. The same run then reports 24 failures. The deck keeps the ``$ROOT`` token, which signoff replaces with the project root. A standalone run replaces it first (``sed "s|\$ROOT|$PWD|g"`` from the project root).
