"""Comparator input-referred noise, estimated from .noise."""

import os

from dhasar import cache, corners, ngspice

COMMON_MODE = 0.45
LATCH_DROP = 0.35
LOW_FREQUENCY = "1k"

# ngspice has no periodic noise analysis, so the noise is estimated. One copy is frozen as at
# the start of evaluation (tail on, the pair's drains and the latch nodes held at VDD) and its
# .noise, from the pair's gates to the difference of the drain currents, is integrated from
# 1 kHz to 1/(2 T). T is the time that a free copy takes from its tail gate rising to a latch
# node falling by 0.35 V in transient. The free copy's isolation switches close while CLKC is
# low, because TRIMEN is held high. The latch devices' own noise is left out.
_BENCH = """\
* comparator noise estimate
.include {header}
.include {netlist}

* supplies
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
Vvdd2x vdd2x 0 {{2*vdd}}
Vcm cm 0 {{{common_mode}*vdd}}

* frozen copy
Xdut inpn innn vdd vss vss vss vss vss vss vss vss outn vdd vdd2x vss comparator
Vinput drive cm DC 0 AC 1
Vgp xdut.gp drive 0
Vgn xdut.gn cm 0
Vxp vdd xdut.xp 0
Vxn vdd xdut.xn 0
Vlp vdd xdut.lp 0
Vln vdd xdut.ln 0
Rinp inpn cm 1meg
Rinn innn cm 1meg
Hp sensep 0 Vxp 10k
Hn sensen 0 Vxn 10k
Xloadn outn vss cparasitic c=5f

* free copy for the integration time
Vclkc clkc_s 0 PWL(0 0 2n 0 2.1n {{vdd}})
Rclkc clkc_s clkc 200
Vinp inp cm 0.5m
Vinn inn cm -0.5m
Xtran inp inn clkc vdd vss vss vss vss vss vss vss outt vdd vdd2x vss comparator
Xloadt outt vss cparasitic c=5f
.ic v(xtran.q)=0 v(xtran.qb)={{vdd}}

.control
set num_threads=1
tran 5p 6n
meas tran tail_on when v(xtran.clkd)={{vdd/2}} rise=1
meas tran latch_drop when v(xtran.lp)={{vdd-{latch_drop}}} fall=1
let integration = latch_drop - tail_on
let bandwidth = 1 / (2 * integration)
echo RESULT integration_s $&integration
noise v(sensep, sensen) Vinput dec 20 {low} $&bandwidth
setplot noise2
echo RESULT noise_v $&inoise_total
quit
.endc
.end
"""


class NoiseError(RuntimeError):
    pass


def build_deck(header_path, netlist_path):
    return _BENCH.format(header=header_path, netlist=netlist_path, common_mode=COMMON_MODE,
                         latch_drop=LATCH_DROP, low=LOW_FREQUENCY)


def parse_results(log):
    try:
        values = ngspice.named_results(log)
    except ngspice.SimulationError as error:
        raise NoiseError(str(error)) from None
    for name in ("integration_s", "noise_v"):
        if name not in values:
            raise NoiseError(f"no result {name}")
        if not values[name] > 0:
            raise NoiseError(f"{name} is not positive: {values[name]}")
    return values


def measure(header_text, netlist_path, workdir, name="noise", log=print):
    """Return (input-referred noise in V rms, integration time in s) for one header."""
    if not os.path.isfile(netlist_path):
        raise NoiseError(f"missing netlist {netlist_path}")
    try:
        output = ngspice.run_deck(workdir, name, header_text,
                                  lambda header_path: build_deck(header_path, os.path.abspath(netlist_path)), log=log)
    except ngspice.SimulationError as error:
        raise NoiseError(str(error)) from None

    values = parse_results(output)
    return values["noise_v"], values["integration_s"]


def measure_nominal(header_text, netlist_path, workdir, folder, log=print):
    """Return (noise in V rms, integration time in s) of the corner's comparator without mismatch.

    The samples of one corner share it through folder. At fast_hot, seeds 1 and 2 with their
    own mismatch read 0.2427 and 0.2421 mV against 0.2428 mV without it.
    """
    if not os.path.isfile(netlist_path):
        raise NoiseError(f"missing netlist {netlist_path}")
    nominal = corners.nominal_header(header_text)
    with open(netlist_path) as handle:
        netlist = handle.read()
    with open(__file__) as handle:
        source = handle.read()
    name = cache.key(cache.header_part(nominal), netlist, source)

    def estimate():
        noise_v, integration_s = measure(nominal, netlist_path, workdir, "noise", log)
        return {"noise_v": noise_v, "integration_s": integration_s}

    (noise_v, integration_s), reused = cache.shared_numbers(folder, name, estimate, ("noise_v", "integration_s"))
    if reused:
        log(f"noise of the corner without mismatch taken from {os.path.join(folder, name)}.json")
    return noise_v, integration_s
