* noise: integrated noise at vref of the whole circuit, from .noise

.include $ROOT/bench/fixtures.spice
.include $ROOT/spice/wander_volt.spice

vdd vdd_src 0 dc {vdd} ac 1
rdd vdd_src vdd 10
vsel sel 0 13
vtest_en test_en_level 0 0
vtest_sel test_sel_level 0 0
vforce force 0 0.7
xfix vdd sel test_en_level test_sel_level force vref cmp reference_fixture

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is forced here.
option sparse

* LOW BAND AND HIGH BAND
noise v(vref) vdd dec 20 0.1 10
noise v(vref) vdd dec 20 10 100k
let noise_lf_uv = -1
let noise_hf_uv = -1
let noise_lf_uv = 1e6 * noise2.onoise_total
let noise_hf_uv = 1e6 * noise4.onoise_total
if noise_lf_uv le 0 or noise_hf_uv le 0
  echo "noise: integrated noise missing"
  quit 1
end

* SPOT FIGURES
let spot_10_uv = 1e6 * noise1.onoise_spectrum[length(noise1.onoise_spectrum) - 1]
let spot_1k_uv = 1e6 * noise3.onoise_spectrum[40]
echo "noise: estimate from .noise of the linearised circuit at its operating point, not a transient noise run"
echo "noise_lf_uv = $&noise_lf_uv"
echo "noise_hf_uv = $&noise_hf_uv"
echo "spot_10hz_uv_rthz = $&spot_10_uv"
echo "spot_1khz_uv_rthz = $&spot_1k_uv"
.endc
.end
