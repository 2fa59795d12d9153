# tests/cases/spec_figures.tcl -- planted figures for the spec check's gate.
# Each case starts from the figures this run measured (sc::measure), applies
# its edits {row view corner value} in order (corner * = every corner of that
# row and view; value is an expression in L, the row's limit, and N, the spec's
# bank size) and names the verdicts that must follow {row view corner status}.
# A FAIL line must name its row, view and corner.
return {
  max_just_over         {{bank_current sch * {L - 1}} {bank_current sch tt/27 {L * 1.001}}}
                        {{bank_current sch tt/27 FAIL}}
  max_just_inside       {{bank_current sch * {L - 1}} {bank_current sch tt/27 {L * 0.999}}}
                        {{bank_current sch tt/27 PASS}}
  one_corner_over_max   {{bank_current sch * {L * 0.5}} {bank_current sch ss/-40 {L * 1.001}}}
                        {{bank_current sch ss/-40 FAIL} {bank_current sch tt/27 PASS} {bank_current sch ss/125 PASS}}
  one_corner_over_max_hot {{bank_current sch * {L * 0.5}} {bank_current sch ss/125 {L * 1.001}}}
                        {{bank_current sch ss/125 FAIL} {bank_current sch tt/27 PASS} {bank_current sch ss/-40 PASS}}
  extracted_over_max    {{bank_current ext tt/27 {L * 1.001}}}
                        {{bank_current ext tt/27 FAIL}}
  leakage_just_over     {{leakage sch tt/27 {L + 0.05}} {leakage ext tt/27 {L - 0.05}}}
                        {{leakage sch tt/27 FAIL} {leakage ext tt/27 PASS}}
  leakage_ext_just_over {{leakage sch tt/27 {L - 0.05}} {leakage ext tt/27 {L + 0.05}}}
                        {{leakage sch tt/27 PASS} {leakage ext tt/27 FAIL}}
  startup_one_over      {{startup sch * {L + 1}}}
                        {{startup sch * FAIL}}
  startup_at_limit      {{startup sch * {L}}}
                        {{startup sch * PASS}}
  area_just_over        {{cell_area lay - {L + 0.01}}}
                        {{cell_area lay - FAIL}}
  area_just_inside      {{cell_area lay - {L - 0.01}}}
                        {{cell_area lay - PASS}}
  min_just_under        {{entropy sch * {L + 0.005}} {entropy sch tt/27 {L - 0.0001}}}
                        {{entropy sch tt/27 FAIL}}
  min_just_over         {{entropy sch * {L + 0.005}} {entropy sch tt/27 {L + 0.0001}}}
                        {{entropy sch tt/27 PASS}}
  one_corner_under_min  {{entropy sch * {L + 0.005}} {entropy sch ss/-40 {L - 0.0001}}}
                        {{entropy sch ss/-40 FAIL} {entropy sch tt/27 PASS} {entropy sch ss/125 PASS}}
  one_corner_under_min_hot {{entropy sch * {L + 0.005}} {entropy sch ss/125 {L - 0.0001}}}
                        {{entropy sch ss/125 FAIL} {entropy sch tt/27 PASS} {entropy sch ss/-40 PASS}}
  extracted_min_just_under {{entropy sch * {L + 0.005}} {entropy ext tt/27 {L - 0.0001}}}
                        {{entropy ext tt/27 FAIL} {entropy sch tt/27 PASS}}
  abs_over_positive     {{skew_mean sch * {L * 0.5}} {skew_mean sch tt/27 {L + 0.005}}}
                        {{skew_mean sch tt/27 FAIL} {skew_mean sch ss/125 PASS} {skew_mean sch ss/-40 PASS}}
  abs_over_negative     {{skew_mean sch * {L * 0.5}} {skew_mean sch ss/-40 {-L - 0.005}}}
                        {{skew_mean sch ss/-40 FAIL} {skew_mean sch tt/27 PASS} {skew_mean sch ss/125 PASS}}
  abs_inside_negative   {{skew_mean sch * {L * 0.5}} {skew_mean sch ss/-40 {-L + 0.005}}}
                        {{skew_mean sch ss/-40 PASS}}
  extracted_skew_over   {{skew_extracted ext * {L * 0.5}} {skew_extracted ext ss/125 {-L - 0.005}}}
                        {{skew_extracted ext ss/125 FAIL} {skew_extracted ext tt/27 PASS}}
  array_skew_over       {{skew_extracted array * {L * 0.5}} {skew_extracted array tt/27 {L + 0.005}}}
                        {{skew_extracted array tt/27 FAIL} {skew_extracted array ss/-40 PASS}}
  bank_size_over_limit  {{bank_size sch * {L + 1}}}
                        {{bank_size sch * FAIL}}
  bank_size_at_N        {{bank_size sch * {N}}}
                        {{bank_size sch * PASS}}
  missing_figure        {{bank_current sch ss/125 {""}}}
                        {{bank_current sch ss/125 NONE}}
}
