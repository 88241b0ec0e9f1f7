Verification outside CI
=======================

These runs are too long for CI or sit outside the three sign-off corners. They were
run on the design of commit 7c0f88a, with the drawn core extracted, and are recorded
here with their misses.

Solver settings of the convert bench
------------------------------------

The whole converter was run at every corner with the default sparse solver and
again with ``.options klu`` and ``set xtrtol=2``, from the decks that the sign-off
wrote for commit 7c0f88a. The second set was run by ngspice directly from copies of
those decks, with the two lines added.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes moved
     - Largest move (LSB)
     - Integral code error, default / KLU (LSB)
     - Timing margin, default / KLU (ns)
     - Trim code, default / KLU
   * - tt
     - 3 of 32
     - 1
     - 0.602 / 0.611
     - 35.86 / 35.89
     - 33 / 34
   * - ss_cold
     - 0 of 32
     - 0
     - 0.581 / 0.581
     - 15.96 / 16.06
     - 35 / 35
   * - ff_hot
     - 0 of 32
     - 0
     - 0.727 / 0.727
     - 44.49 / 44.36
     - 34 / 34

Every corner agrees within 1 LSB, so the convert deck now carries both settings.
As before, the only moves follow a trim code that sits on a code boundary. The two
sets ran side by side with other simulations at different priorities, so their run
times (50 to 60 minutes each) do not measure the speed-up.
