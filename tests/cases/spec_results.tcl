# tests/cases/spec_results.tcl -- planted result files for the spec check's
# gate (tests/test_spec_gate.tcl). Each case starts from `base`: the result
# files the benches write (build/results, build/entropy) for the spec's bank
# topology at the spec's CI corners, every figure inside its limit, in the
# benches' own units (A, s, bit, cells). Its edits change them, in order:
#   {FILE CORNER KEY VALUE}
# FILE   bank (results/bank_ci), bankx (results/bank_ci_extracted), char
#        (results/ci), ent (entropy/ci), entx (entropy/ci_extracted), lay
#        (results/layout/<top>.tcl), blay (results/bank_layout/<top>.tcl)
# CORNER tt/27 ..., * (every corner that FILE holds), - (lay/blay: no corner)
# KEY    a key of the file; for lay and blay a path under which the corner's
#        value sits (extracted_skew; array_skew <cell>). VALUE "-" removes the
#        key; "#garble" writes a file that is no Tcl dict; "#remove" removes
#        the file.
# VALUE  a number as written (NaN and Inf too), or an expression (Tcl expr) in L(row), the pinned limit of a row (never
#        the spec's), N, the spec's bank size, and Sg, the base Sigma (s).
# Then the verdicts that must follow: {ROW VIEW CORNER STATUS} (CORNER * =
# every line of that row and view). A FAIL or NONE line must name its row,
# view and corner; a case with a NONE verdict must make the check exit 1.
set base {
    bank  {topology nor N 64 leak_static 20e-9 i_en_low_running 1e-6 i_avg 150e-6 startup_cycles 2 valid_early 0}
    bankx {topology nor N 64 leak_static 25e-9 i_en_low_running 2e-6 i_avg 160e-6 startup_cycles 2 valid_early 0}
    char  {cell nor form ci samples 40 mean 0.2e-12 Sigma 2e-12 balance_nominal 0.0}
    ent   {N_req 40 nmax 160 bank_N 64 bank_H_mean 0.995 bank_H_mean_gauss 0.996 bank_H_p01 0.99 bank_yield 0.995}
    entx  {N_req 40 nmax 160 bank_N 64 bank_H_mean 0.994 bank_H_mean_gauss 0.997 bank_H_p01 0.99 bank_yield 0.995}
    lay   {area 30.0 extracted_skew 0.3e-12}
    blay  {cells 64 array_skew {0 0.4e-12 32 0.35e-12 63 0.45e-12}}
}

set cases {
  base_passes           {}
                        {{bank_current sch * PASS} {bank_current ext * PASS} {entropy sch * PASS} {entropy ext * PASS}
                         {skew_mean sch * PASS} {skew_extracted ext * PASS} {skew_extracted array * PASS}
                         {bank_size sch * PASS} {leakage sch * PASS} {leakage ext * PASS} {startup sch * PASS}
                         {startup ext * PASS} {cell_area lay * PASS}}

  max_just_over         {{bank tt/27 i_avg {$L(bank_current) * 1.001e-6}}}
                        {{bank_current sch tt/27 FAIL} {bank_current sch ss/125 PASS} {bank_current sch ss/-40 PASS}}
  max_just_inside       {{bank tt/27 i_avg {$L(bank_current) * 0.999e-6}}}
                        {{bank_current sch tt/27 PASS}}
  one_corner_over_max   {{bank ss/-40 i_avg {$L(bank_current) * 1.001e-6}}}
                        {{bank_current sch ss/-40 FAIL} {bank_current sch tt/27 PASS} {bank_current sch ss/125 PASS}}
  one_corner_inside_max {{bank ss/-40 i_avg {$L(bank_current) * 0.999e-6}}}
                        {{bank_current sch * PASS}}
  one_corner_over_max_hot {{bank ss/125 i_avg {$L(bank_current) * 1.001e-6}}}
                        {{bank_current sch ss/125 FAIL} {bank_current sch tt/27 PASS} {bank_current sch ss/-40 PASS}}
  extracted_over_max    {{bankx tt/27 i_avg {$L(bank_current) * 1.001e-6}}}
                        {{bank_current ext tt/27 FAIL} {bank_current sch * PASS}}
  extracted_inside_max  {{bankx tt/27 i_avg {$L(bank_current) * 0.999e-6}}}
                        {{bank_current ext tt/27 PASS}}

  leakage_just_over     {{bank tt/27 leak_static {($L(leakage) + 0.05) * 1e-9}} {bankx tt/27 leak_static {($L(leakage) - 0.05) * 1e-9}}}
                        {{leakage sch tt/27 FAIL} {leakage ext tt/27 PASS}}
  leakage_ext_just_over {{bank tt/27 leak_static {($L(leakage) - 0.05) * 1e-9}} {bankx tt/27 leak_static {($L(leakage) + 0.05) * 1e-9}}}
                        {{leakage sch tt/27 PASS} {leakage ext tt/27 FAIL}}

  startup_over_first_corner {{bank tt/27 startup_cycles {$L(startup) + 1}}}
                        {{startup sch tt/27 FAIL}}
  startup_over_last_corner {{bank ss/-40 startup_cycles {$L(startup) + 1}}}
                        {{startup sch ss/-40 FAIL}}
  startup_worst_first   {{bank tt/27 startup_cycles {$L(startup)}} {bank ss/-40 startup_cycles 1}}
                        {{startup sch tt/27 PASS}}
  startup_worst_last    {{bank tt/27 startup_cycles 1} {bank ss/-40 startup_cycles {$L(startup)}}}
                        {{startup sch ss/-40 PASS}}
  startup_at_limit      {{bank * startup_cycles {$L(startup)}}}
                        {{startup sch * PASS}}
  startup_ext_over      {{bankx tt/27 startup_cycles {$L(startup) + 1}}}
                        {{startup ext tt/27 FAIL} {startup sch * PASS}}
  startup_valid_early   {{bank ss/125 valid_early 1}}
                        {{startup sch ss/125 NONE}}

  area_just_over        {{lay - area {$L(cell_area) + 0.01}}}
                        {{cell_area lay * FAIL}}
  area_just_inside      {{lay - area {$L(cell_area) - 0.01}}}
                        {{cell_area lay * PASS}}

  min_just_under        {{ent tt/27 bank_H_mean {$L(entropy) - 0.0001}}}
                        {{entropy sch tt/27 FAIL} {entropy sch ss/125 PASS} {entropy sch ss/-40 PASS}}
  gauss_just_under      {{ent tt/27 bank_H_mean_gauss {$L(entropy) - 0.0001}}}
                        {{entropy sch tt/27 FAIL}}
  min_just_over         {{ent tt/27 bank_H_mean {$L(entropy) + 0.0001}} {ent tt/27 bank_H_mean_gauss {$L(entropy) + 0.0002}}}
                        {{entropy sch tt/27 PASS}}
  min_just_over_swapped {{ent tt/27 bank_H_mean {$L(entropy) + 0.0002}} {ent tt/27 bank_H_mean_gauss {$L(entropy) + 0.0001}}}
                        {{entropy sch tt/27 PASS}}
  one_corner_under_min  {{ent ss/-40 bank_H_mean {$L(entropy) - 0.0001}}}
                        {{entropy sch ss/-40 FAIL} {entropy sch tt/27 PASS} {entropy sch ss/125 PASS}}
  one_corner_under_min_hot {{ent ss/125 bank_H_mean_gauss {$L(entropy) - 0.0001}}}
                        {{entropy sch ss/125 FAIL} {entropy sch tt/27 PASS} {entropy sch ss/-40 PASS}}
  one_corner_over_min   {{ent ss/-40 bank_H_mean {$L(entropy) + 0.0001}}}
                        {{entropy sch * PASS}}
  extracted_min_just_under {{entx tt/27 bank_H_mean {$L(entropy) - 0.0001}}}
                        {{entropy ext tt/27 FAIL} {entropy sch * PASS}}
  extracted_gauss_just_under {{entx tt/27 bank_H_mean_gauss {$L(entropy) - 0.0001}}}
                        {{entropy ext tt/27 FAIL}}
  entropy_zero_measured {{ent tt/27 bank_H_mean 0} {ent tt/27 bank_H_mean_gauss 0}}
                        {{entropy sch tt/27 FAIL}}
  entropy_at_another_N  {{ent ss/125 bank_N {$N / 2}}}
                        {{entropy sch ss/125 NONE}}

  abs_over_positive     {{char tt/27 mean {($L(skew_mean) + 0.005) * $Sg}}}
                        {{skew_mean sch tt/27 FAIL} {skew_mean sch ss/125 PASS} {skew_mean sch ss/-40 PASS}}
  abs_inside_positive   {{char tt/27 mean {($L(skew_mean) - 0.005) * $Sg}}}
                        {{skew_mean sch * PASS}}
  abs_over_negative     {{char ss/-40 mean {-($L(skew_mean) + 0.005) * $Sg}}}
                        {{skew_mean sch ss/-40 FAIL} {skew_mean sch tt/27 PASS} {skew_mean sch ss/125 PASS}}
  abs_inside_negative   {{char ss/-40 mean {-($L(skew_mean) - 0.005) * $Sg}}}
                        {{skew_mean sch * PASS}}
  spread_halved         {{char ss/125 Sigma {$Sg / 2}} {char ss/125 mean {($L(skew_mean) * 0.75) * $Sg}}}
                        {{skew_mean sch ss/125 FAIL} {skew_mean sch tt/27 PASS}}

  extracted_skew_over   {{lay ss/125 extracted_skew {-($L(skew_extracted) + 0.005) * $Sg}}}
                        {{skew_extracted ext ss/125 FAIL} {skew_extracted ext tt/27 PASS} {skew_extracted ext ss/-40 PASS}}
  extracted_skew_inside {{lay ss/125 extracted_skew {-($L(skew_extracted) - 0.005) * $Sg}}}
                        {{skew_extracted ext * PASS}}
  extracted_skew_over_positive {{lay tt/27 extracted_skew {($L(skew_extracted) + 0.005) * $Sg}}}
                        {{skew_extracted ext tt/27 FAIL} {skew_extracted ext ss/125 PASS}}

  array_first_cell_over {{blay tt/27 {array_skew 0} {($L(skew_extracted) + 0.005) * $Sg}}}
                        {{skew_extracted array tt/27 FAIL} {skew_extracted array ss/125 PASS} {skew_extracted array ss/-40 PASS}}
  array_last_cell_over  {{blay tt/27 {array_skew 63} {-($L(skew_extracted) + 0.005) * $Sg}}}
                        {{skew_extracted array tt/27 FAIL} {skew_extracted array ss/125 PASS}}
  array_one_cell_inside {{blay ss/-40 {array_skew 32} {-($L(skew_extracted) - 0.005) * $Sg}}}
                        {{skew_extracted array * PASS}}
  array_cell_missing    {{blay ss/125 {array_skew 32} -}}
                        {{skew_extracted array ss/125 NONE} {skew_extracted array tt/27 PASS}}

  bank_size_over_limit  {{ent * N_req {$L(bank_size) + 1}}}
                        {{bank_size sch * FAIL}}
  bank_size_at_N        {{ent * N_req {$N}}}
                        {{bank_size sch * PASS}}
  bank_size_first_corner_over {{ent tt/27 N_req {$L(bank_size) + 1}}}
                        {{bank_size sch tt/27 FAIL}}
  bank_size_last_corner_over {{ent ss/-40 N_req {$L(bank_size) + 1}}}
                        {{bank_size sch ss/-40 FAIL}}
  bank_size_worst_first {{ent tt/27 N_req {$N}} {ent ss/-40 N_req 10}}
                        {{bank_size sch tt/27 PASS}}
  bank_size_worst_last  {{ent tt/27 N_req 10} {ent ss/-40 N_req {$N}}}
                        {{bank_size sch ss/-40 PASS}}
  bank_size_not_reached {{ent ss/125 N_req -1}}
                        {{bank_size sch ss/125 FAIL}}
  bank_size_search_too_short {{ent * nmax 50} {ent ss/125 N_req -1}}
                        {{bank_size sch ss/125 NONE}}

  missing_figure        {{bank ss/125 - #remove}}
                        {{bank_current sch ss/125 NONE} {startup sch ss/125 NONE} {bank_current sch tt/27 PASS}}
  garbled_bank_file     {{bank tt/27 - #garble}}
                        {{bank_current sch tt/27 NONE} {leakage sch tt/27 NONE} {startup sch tt/27 NONE}}
  garbled_entropy_table {{ent * - #garble}}
                        {{entropy sch * NONE} {bank_size sch * NONE}}
  bank_of_another_N     {{bank ss/-40 N {$N - 1}}}
                        {{bank_current sch ss/-40 NONE} {startup sch ss/-40 NONE}}
  missing_key           {{char tt/27 Sigma -}}
                        {{skew_mean sch tt/27 NONE} {skew_extracted ext tt/27 NONE} {skew_extracted array tt/27 NONE}}

  bank_current_negative {{bank tt/27 i_avg -5e-6}}
                        {{bank_current sch tt/27 NONE}}
  bank_current_zero     {{bank tt/27 i_avg 0}}
                        {{bank_current sch tt/27 NONE}}
  bank_current_nan      {{bank ss/125 i_avg NaN}}
                        {{bank_current sch ss/125 NONE}}
  bank_current_inf      {{bankx tt/27 i_avg Inf}}
                        {{bank_current ext tt/27 NONE}}
  leakage_minus_inf     {{bank tt/27 leak_static -Inf}}
                        {{leakage sch tt/27 NONE}}
  leakage_negative      {{bankx tt/27 leak_static -1e-9}}
                        {{leakage ext tt/27 NONE}}
  leakage_zero          {{bank tt/27 leak_static 0}}
                        {{leakage sch tt/27 NONE}}
  leakage_running_nan   {{bank tt/27 i_en_low_running NaN} {bankx tt/27 i_en_low_running {"garbled"}}}
                        {{leakage sch tt/27 PASS} {leakage ext tt/27 PASS}}
  startup_zero          {{bank ss/125 startup_cycles 0}}
                        {{startup sch * NONE}}
  startup_fraction      {{bank tt/27 startup_cycles 2.5}}
                        {{startup sch * NONE}}
  startup_nan           {{bankx tt/27 startup_cycles NaN}}
                        {{startup ext * NONE}}
  area_zero             {{lay - area 0}}
                        {{cell_area lay * NONE}}
  area_negative         {{lay - area -30}}
                        {{cell_area lay * NONE}}
  area_inf              {{lay - area Inf}}
                        {{cell_area lay * NONE}}
  entropy_above_one     {{ent tt/27 bank_H_mean 1.2} {ent tt/27 bank_H_mean_gauss 1.3}}
                        {{entropy sch tt/27 NONE}}
  entropy_negative      {{ent ss/-40 bank_H_mean -0.1}}
                        {{entropy sch ss/-40 NONE}}
  entropy_nan           {{entx tt/27 bank_H_mean_gauss nan}}
                        {{entropy ext tt/27 NONE}}
  entropy_minus_inf     {{ent ss/125 bank_H_mean -inf}}
                        {{entropy sch ss/125 NONE}}
  bank_size_zero        {{ent tt/27 N_req 0}}
                        {{bank_size sch * NONE}}
  bank_size_minus_two   {{ent tt/27 N_req -2}}
                        {{bank_size sch * NONE}}
  bank_size_fraction    {{ent ss/-40 N_req 40.5}}
                        {{bank_size sch * NONE}}
  bank_size_nan         {{ent ss/125 N_req nan}}
                        {{bank_size sch * NONE}}
  skew_nan              {{char ss/125 mean NaN}}
                        {{skew_mean sch ss/125 NONE}}
  spread_zero           {{char tt/27 Sigma 0}}
                        {{skew_mean sch tt/27 NONE} {skew_extracted ext tt/27 NONE} {skew_extracted array tt/27 NONE}}
  extracted_skew_inf    {{lay ss/-40 extracted_skew Inf}}
                        {{skew_extracted ext ss/-40 NONE}}
  skew_zero_measured    {{char tt/27 mean 0} {lay tt/27 extracted_skew 0}}
                        {{skew_mean sch tt/27 PASS} {skew_extracted ext tt/27 PASS}}
}
