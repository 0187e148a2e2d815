* fold: output-current error of each fold-cell grade against its input, the next mirror as load
.include benches/fixture.spice

vsupply vdd 0 {vdd}
xreference iref 0 reference_source
xbias iref vbn vbnc vbp vbpc vdd 0 bias_bank

* current into the comparison node; negative values pass through the output mirror
ia 0 sa 0
vsa sa vca 0
xa vca outa voa vbp vbn vbnc vdd 0 fold_cell_a
vma outa ina 0
xnexta ina na vbnc vbp vbpc vdd 0 gain_mirror_a
vna na 0 0.89

ib 0 sb 0
vsb sb vcb 0
xb vcb outb vob vbp vbn vbnc vdd 0 fold_cell_b
vmb outb inb 0
xnextb inb nb vbnc vbp vbpc vdd 0 gain_mirror_b
vnb nb 0 0.89

.control
dc ia -10u 10u 0.25u
let in_ua = i(vsa) * 1e6
let err_na = (i(vma) - abs(i(vsa))) * 1e9
echo "fold_cell_a: input_ua error_na"
foreach k 0 4 12 20 28 36 38 40 42 44 52 60 68 76 80
  let x = in_ua[$k]
  let y = err_na[$k]
  echo "$&x $&y"
end
dc ib -10u 10u 0.25u
let in_ua = i(vsb) * 1e6
let err_na = (i(vmb) - abs(i(vsb))) * 1e9
echo "fold_cell_b: input_ua error_na"
foreach k 0 4 12 20 28 36 38 40 42 44 52 60 68 76 80
  let x = in_ua[$k]
  let y = err_na[$k]
  echo "$&x $&y"
end
.endc
.end
