comparator_clear_1500e, attempt 4: faster CSA return
====================================================

The budget of shares puts the largest part of the clearing time in the CSA's time over threshold
(11.2 of 22.9 ns at ss_cold, see the design review, Budgets of the rows out of reach), which the
first three attempts did not touch. The return slope is set by the feedback's references VB_KN
and VB_KP, so both were doubled to 120 nA in the column stand-in, with VTH and the DAC reference
left as tuned for 60 nA. This is a scratch clone of commit 1ed0c66, drawn CSA in the channel:

.. list-table::
   :header-rows: 1

   * - Row
     - 60 nA (CI run of 1ed0c66)
     - 120 nA
     - Run
   * - comparator_clear_1500e at ss_cold
     - 22.9 ns
     - 18.6 ns
     - ``sequence`` at ss_cold
   * - enc at ff_hot
     - 137.5 e
     - 150.6 e, against 150
     - ``noise`` at every corner
   * - fast_loop_pm at ff_hot (tt)
     - 55.9 deg (57.7)
     - 35.7 deg (50.7), against 50
     - ``stability`` at every corner
   * - fire_minus_op at tt
     - 150 e
     - 247 e
     - ``threshold`` at tt

The clearing share moved as the budget predicted (the CSA's share fell from 11.2 to 7.4 ns in the
``clear_shares`` bench at ss_cold), but the feedback's shot noise took ENC over its limit at
ff_hot, the fast loop lost its margin, and the shorter pulse needs 97 e more to fire in time.
Reverted.
