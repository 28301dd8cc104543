ADAMOD design review: cases from the second review of the plan
==============================================================

Cases found by reading the plan and the specification, each with the run that answers it.
The first review's findings (R1-R9) and the project's own answers are in the review table
(docs/review.md).

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - case
     - what the plan missed
     - where it bites
     - how the project answers it
   * - 2-1
     - Phase margin taken only in the integrating phase (PHI2). In PHI1 the first
       integrator's loop has a feedback factor near 1 and a light load (Cs2, CMFB caps),
       so its crossover is higher and its margin can be lower; the common-mode loop's load
       changes with the phase too, and the second OTA's bench named no phase.
     - ota1_pm, ota1_cm_pm, ota2_pm, ota2_cm_pm: a margin met in PHI2 alone can hide a
       PHI1 loop that rings while INT2 samples V1.
     - The ota1 and ota2 benches hold each phase's switch states (transistors held on or
       off) and loads, break the differential loop at the summing nodes and the
       common-mode loop between CMO and CMI, and print pm_phi1_deg, pm_phi2_deg,
       cm_pm_phi1_deg and cm_pm_phi2_deg; each row's figure (pm_deg, cm_pm_deg) is the
       lower of the two phases. In the sign-off run recorded in the README (schematic),
       the differential margin is lower in PHI1 for both OTAs at every corner, as the case
       predicted: OTA1 90.3 / 94.5 deg (PHI1 / PHI2) at tt, 86.2 / 92.6 at ff_hot; OTA2
       81.9 / 91.9 at tt, 79.0 / 99.6 at ss_cold. The common-mode margin is lower in PHI2
       for OTA1 and in PHI1 for OTA2.
