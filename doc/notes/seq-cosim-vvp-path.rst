Co-simulation file path
=======================

The view names its compiled model as $ROOT/build/drusk_seq.vvp, which signoff
rewrites. ngspice 45 expands environment variables in .include and .lib paths but not
in a model's string parameters, and it lowers the case of the string, so a run by hand
looked for "$root/build/drusk_seq.vvp". A missing file is not an error. ngspice
prints "Unable to open input file" and a warning on the port counts, and the view
then holds every output at 0 for the whole run.

Two things work by hand, both tried here:

- ngspice keeps the first .model of a name. The view defines drusk_seq_rtl at the top
  level of its file, so a deck that defines drusk_seq_rtl before including the view
  supplies its own path (bench/seq_smoke_cosim.sp uses build/drusk_seq.vvp and runs
  from the repository root).
- A string parameter is substituted in sim_args, for example
  .param vvp="build/drusk_seq.vvp" with sim_args=[{vvp}].

Smoke decks check the release edge, so a run with a missing model fails.
