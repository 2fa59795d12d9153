# tests/cases/bad_specs.tcl -- bad spec files for the loader. Each case edits
# the dict of the real spec/rastab.tcl (variable d) and names the key and the
# message the loader must print:  spec error: <file>: <key>: <message>
# Read by tests/test_spec.tcl, which writes each variant to build/tests/.
return {
  missing_supply      {dict unset d supply}                              supply.vdd            {missing key}
  missing_vdd_unit    {dict unset d supply vdd unit}                     supply.vdd            {figure without a unit}
  negative_supply     {dict set d supply vdd value -1.8}                 supply.vdd            {positive}
  supply_not_number   {dict set d supply vdd value 1.8V}                 supply.vdd            {not a number}
  unknown_corner      {dict set d corners process {tt xx ff}}            corners.process       {unknown corner 'xx'}
  sf_corner_refused   {dict set d corners process {tt sf}}               corners.process       {unknown corner 'sf'}
  ci_corner_unknown   {dict set d corners ci {{tt 27} {ss 85}}}          corners.ci            {not one of}
  temp_out_of_range   {dict set d corners temp value {-40 27 200}}       corners.temp          {outside}
  zero_clock          {dict set d clock freq value 0}                    clock.freq            {positive}
  n_zero              {dict set d bank N value 0}                        bank.N                {positive integer}
  n_negative          {dict set d bank N value -4}                       bank.N                {positive integer}
  n_fraction          {dict set d bank N value 2.5}                      bank.N                {positive integer}
  n_word              {dict set d bank N value many}                     bank.N                {not a number}
  n_over_limit        {dict set d bank N value 65}                       bank.N                {exceeds the bank_size limit}
  missing_bank        {dict unset d bank}                                bank.N                {missing key}
  unknown_topology    {dict set d bank topology ring}                    bank.topology         {no cell named 'ring'}
  unknown_criterion   {dict set d bank criterion vibes}                  bank.criterion        {criterion must be}
  limit_without_unit  {dict set d limits leakage unit ""}                limits.leakage.unit   {limit without a unit}
  limit_missing_unit  {dict unset d limits cell_area unit}               limits.cell_area.unit {missing key}
  limit_unknown_unit  {dict set d limits leakage unit furlongs}          limits.leakage.unit   {unknown unit}
  limit_not_number    {dict set d limits entropy limit high}             limits.entropy.limit  {not a number}
  missing_row         {dict unset d limits startup}                      limits.startup        {missing spec row}
  bad_cmp             {dict set d limits startup cmp lt}                 limits.startup.cmp    {cmp must be}
  size_too_narrow     {dict set d cells nor sizes wn value 0.2}          cells.nor.sizes.wn    {under the 0.36 um minimum}
  size_too_short      {dict set d cells sa sizes lin value 0.1}          cells.sa.sizes.lin    {under the 0.15 um minimum}
  role_length_short   {dict set d cells nor sizes lx {value 0.1 unit um}} cells.nor.sizes.lx    {length 0.1 um under the 0.15 um minimum}
  size_wrong_unit     {dict set d cells nand sizes wp unit nm}           cells.nand.sizes.wp   {unknown unit}
  missing_netlist     {dict set d cells nor file cells/nor/none.spice}   cells.nor.file        {not found}
  not_a_dict          {set d "supply \{vdd"}                             (file)                {not a Tcl dict}
}
