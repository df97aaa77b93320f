Whole-filter runs outgrow CI's time
===================================

With this round's cmbias (378 devices, most of them the P trim's 0.42 um by 20 um units) in all
three transconductors and the drawn cells extracted, one operating point of the whole filter
from scratch took about 11 s at tt (8 runs sharing 8 cores), and plain Newton iteration never
settled it: every point went through gmin stepping, and at tt the dynamic kind failed and the
slower true gmin stepping took over. The idle P cells of gm_fw and gm_fb leave their source
nodes and shunt gates to leakage, which is what Newton iteration cannot settle.

The ac bench needs its gain at more than 130 common modes, after a trim search. Per-point AC
analyses passed signoff's 30 minute limit at tt (schematic). DC sweeps at +-5 mV converge from
point to point in 5 mV steps (about 1.6 s a point alone, 4 s or more with eight runs sharing
the machine) but not in 25 mV steps, and the two 361-point sweeps had not finished after
28 minutes in a clean-clone run of .ci/run. With ten mismatch samples of the ac bench, five of
thd and five of testmode, the whole configuration would take well over CI's two hours.

The fix has to come from the circuit: an off state of sqp and sqn whose every node is held by
a device, so that an operating point converges by Newton iteration, and a P trim whose legs do
not multiply the generator's device count in the integrators. Until then this round stays off
main.
