Design review: cases of the second review
=========================================

The second review of the plan found the cases below by reading the plan and
the specification. Each case entered here held for the plan. The table gives
how each was shown and where it stands.

1. Cases
--------

The cases that held are listed in the following table.

+-----+-------------------------------------+----------------------------------+----------------------------------+
| No. | Case                                | How it was shown                 | Where it stands                  |
+=====+=====================================+==================================+==================================+
| 1   | The three kit flip-flops that vote  | By reading only. The separation  | Not built yet. The block's       |
|     | the block's control signal are      | deck finds a redundant group by  | description states the rule that |
|     | outside ``block_separation``. They  | its named subcells, and kit      | the three instances form one     |
|     | share nets, so the placer tends to  | flip-flops have none, so the     | group with same-polarity drains  |
|     | abut them, and one strike can upset | row would pass with two copies   | at least 2.50 um apart, found in |
|     | two copies and the vote.            | side by side. Neither the deck   | the placed design. The check is  |
|     |                                     | nor the block exists, so nothing | the open item                    |
|     |                                     | could be simulated.              | ``plan:review:voted_kit_flops``. |
+-----+-------------------------------------+----------------------------------+----------------------------------+
| 2   | ``imsep_cwsp_1`` was allowed to     | The strike probe on the          | The rule that only               |
|     | drive CW where a lighter load       | extracted cell at ss upsets Y at | ``imsep_cwsp_2`` drives CW is in |
|     | allows it, yet it cannot hold the   | about 130 fC in the weaker state | the notes of ``imsep_cwsp_1``    |
|     | design charge, and a lighter load   | (Y high), against 207.2 fC, while| and in the block's description.  |
|     | makes the dip deeper.               | ``imsep_cwsp_2`` holds up to     | The block check that no          |
|     |                                     | about 258 fC. The probe run of   | ``imsep_cwsp_1`` reaches a CW    |
|     |                                     | 2026-12-22 15:58:58 UTC is given | pin is the open item             |
|     |                                     | in the strike probe report.      | ``plan:review:cwsp_1_on_cw``.    |
+-----+-------------------------------------+----------------------------------+----------------------------------+
