meret-shunt: design review table
================================

Each finding of a design review of meret-shunt: its failing case, severity, the fix (or the reason for
none), the test or run that covers it, and its state. The reviews:

- the review of the plan, F1 to F7 (one round by reading, three reviewers, no circuit simulated);
- the second review of the plan, case 1 (OTA1's distortion);
- the review of the first cut, R1 to R9 (one reviewer, by reading and short runs);
- the reviews of the overload recovery that R1 asked for, before it was built (one reviewer each, who
  had no part in the change, by reading, hand calculation and scratch runs): C1 to C8 on the first
  proposal (a clamp), B1 to B6 on the second (a recovery DAC ended on the bit), and A1 to A@N@ on the
  third (the one built).

A figure names its run. "signoff run" is ``signoff run signoff/meret_shunt.toml`` in ``.ci/run`` on a
clean clone (@CIRUN@); "signoff sim" is ``signoff sim signoff/meret_shunt.toml BENCH --corner C``.
Corners: tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, R and C high), ff_hot (ff, 1.98 V, 85 °C,
R and C low); crossings as in ``signoff/crossings/crossings.toml``.

@TABLE@
