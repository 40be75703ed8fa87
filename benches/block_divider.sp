VILMO block bench, feedback divider
* ---------------------------------------------------------------------------
* block_divider.sp   divider ratio and current at the VOUT target
* ---------------------------------------------------------------------------
* The model bench places the corner's header and cells after the title line.

vhold_out    vout         0            dc 1.40
xdiv         vout         fb           0            vilmo_divider

.control
set num_threads=1
op
let divider_vout = v(vout)
let divider_fb = v(fb)
let divider_current = -i(vhold_out)
echo "divider_vout = $&divider_vout"
echo "divider_fb = $&divider_fb"
echo "divider_current = $&divider_current"
.endc
.end
