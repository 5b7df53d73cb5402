# Benches not built yet

This note holds the measurement rules of benches that are planned but not written. Each bench
named here also has a `plan:bench` row in `signoff/pending` until it exists.

## Environment delay (cel2_ss_env, cel2_maj_env, naive_env)

The bench starts from A = 1, B = 0, Y = 0 and raises B, which completes the set. A four-phase
environment lowers A only after it has seen Y rise, so the environment delay d is timed from the
50 % crossing of Y to the 50 % crossing of A falling.

- The library rows (cel2_ss_env, cel2_maj_env) run over d >= 0. `errors` counts every wrong final
  state, and a correct cell holds over the whole range (`holds_all = 1`).
- For the naive form, d may go below zero only to bracket the search for delay1_min. The search
  checks that its low end fails and its high end holds, then bisects in 12 steps. Because d starts
  at Y, delay1_min is an environment delay that can be compared with delay2 directly.
- With d timed from B instead, a d shorter than the cell's own B-to-Y delay would lower A before
  Y had risen, which no four-phase environment does, and a correct cell would fail its row.
