# One-shot coarse pull-up and the operating point

The coarse pull-up was once cut for good by a second latch, set when the
replica output first came below the top of the ready window with the level
condition met, and cleared by en low or the bias-lost detector. The aim
was to stop the pull-up and the pull-down from trading vbp before ready.

In the decks that start from the operating point, the macro no longer
solved by Newton, gmin or source stepping at typical in band 0 at 0.3 V,
and the 20 ns transient operating point left vbp at 0.53 V with the
replica output at 0.08 V, the pull-down still pulling vbp at 6 mV/ns. The
startup deck's reference run in band 0 then ran at 528 MHz against
487 MHz. With the coarse pull-up gated by ready alone, source stepping
completes there again (hand runs of the operating point in band 0 at
typical; the second latch failed with and without the fine pull-up). The second latch was
removed.
