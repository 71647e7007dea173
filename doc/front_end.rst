Front end and ring
==================

The front end (spice/front.sp) is the drawn cell. It holds the launch, both
chains, both shifters, the request mask, the MUTEX and the clk gate. The rest
of the ring (spice/handshake.sp) holds the done latch, the launch enable and
the won buffer. liras_core adds the sampling switch, Csense and Cdec.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - launch
     - Drives ln, one net for both chains, from the rail. ln falls when
       clk rises. Both predriver devices take clk_b, as in an inverter, so
       ln follows clk through three gates in either direction. With the
       rail 0.24 V above vdd, the pull-up stands 0.24 V short of off while
       clk is low and leaks about 1.6 uA at ff and 110 C, which the
       pull-down holds within a few millivolts of ground. A pull-up gated
       from a rail-domain shifter stayed on until the shifter flipped and
       fought the pull-down for about 42 fC a round. The pull-down is 0.6 um
       because it sets ln's rise, and a faster rise traps more stage-1
       channel charge at high rails, so k rises with the rail.
   * - chain_pair
     - One stage a chain. The stage-1 PMOS (1.6/0.8 um, two fingers) is
       supplied from vsense or vlow_int and carries the arbitrated rising
       edge. Its reset NMOS is driven by ln.
   * - shifter_pair
     - A shared inverter makes lnb, the core-domain complement of ln. Each
       shifter node (xa, xb) is precharged to vdd by a PMOS on lnb while ln
       is high, floats during the race and is pulled low by an NMOS whose
       gate is the chain output. The request is the falling edge of xa or
       xb.
   * - request mask
     - r1 = NOR(xa, gb) and r2 = NOR(xb, ga). Each request into the MUTEX is
       masked by the other grant.
   * - mutex
     - Cross-coupled NAND latch (n1, n2) with a metastability filter, grants
       ga and gb. n1 and n2 are ports.
   * - clk_gate
     - Generalized C-element with a keeper on clk_b. clk falls when
       (ga and xb low) or (gb and xa low), or when start is low. clk rises
       when n1, n2 and go are all high.
   * - handshake
     - done latch (set by gb, reset by start low), go = start and not done,
       won = ga through two inverters.

Handshake sequence
------------------

.. list-table::
   :header-rows: 1

   * - Step
     - Event
   * - 1
     - clk rises once n1, n2 and go are high. ln falls, lnb rises and the
       precharge of xa and xb is released.
   * - 2
     - Both stage-1 PMOS turn on. Each chain output rises at a rate set by
       its supply and pulls its shifter node low.
   * - 3
     - The first request into the MUTEX is granted after the filter. A grant
       masks the other request, so the later request never reaches the
       latch. ga sets won, gb sets done.
   * - 4
     - clk falls once the later shifter node has fallen and a grant is
       high, three gate levels after the later request (xb, clk_b, clk).
   * - 5
     - ln rises. The chain outputs are reset by their NMOS, lnb falls and
       both shifter nodes are precharged together, so r1 and r2 fall
       together. The granted side's latch node rises, and clk rises through
       the NMOS stacks of the clk gate, four gate levels after the requests'
       fall (r1, n1, clk_b, clk). The grant falls one filter delay later,
       which ends the won pulse.
   * - 6
     - The ring repeats from step 1 until done, which holds go low.

Hazards
-------

- The loser must be low before the winner's grant falls, or the MUTEX would
  grant it. Both requests are reset by the same lnb, and the winner's grant
  falls three gate levels after its own request (mask NOR, NAND, filter).
  The sense node fights its still-high chain output longer than the
  reference node at high vsense, so the loser is reset first in ordinary
  rounds.
- The shifter nodes float during the race. The longest float is one round,
  about 3 ns at the slow corner.
- ln rises to the rail, which may stand 0.24 V above vdd. ln drives only
  NMOS gates and the two stage-1 PMOS, whose sources are at or below the
  rail. The lnb inverter's PMOS is partly on when ln stands at a 0.85 V rail
  with vdd at 1.32 V, and the NMOS holds lnb low enough to keep the
  precharge on.
- Every PMOS of the front end with its source on the rail has its gate
  driven from the rail domain, except the predriver pull-up (XMP4). Its
  gate is clk_b, because a gate from a rail-domain shifter kept it on after
  clk fell, in a fight with the pull-down. Its leakage while clk is low is
  held by the pull-down (launch, under Blocks).
- clk may rise while the previous grant is still falling (one filter delay).
  The next race needs the launch, stage 1 and the shifter before a request
  reaches the mask, far longer.
- start low forces clk low through a PMOS on clk_b, whatever the state of
  the MUTEX.
- A dead rail leaves ln low, so the reference request stands before start
  and done follows gb while start is low. done is high when the slot begins
  and never rises in it, so the slot times out and is flagged invalid.
