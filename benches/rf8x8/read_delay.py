# Read-delay post: RWL to Q at codes 3 and 0 and with 50 fF on Q, the RBL swing at the sense trip, the
# recovery after the read of 0 at code 3, and the hand estimate of the delay

import os
import sys
from pathlib import Path

import numpy as np

from benches.curves import MeasureError, crossing, edge_delay
from benches.report import main, printed, read_table, supply_of
from benches.rf8x8.decks import Q, RBL, READ_SAVED, RWL, SENSE_N

COLUMNS = ["time"] + READ_SAVED
# figures the deck prints, which the hand estimate reads back from its log
PRINTED = ["rbl_cap_ff", "sense_n_cap_ff", "q_cap_ff", "read_stack_ua", "keeper_code3_ua", "sense_trip_v"]
PRECHARGED = 0.1        # SENSE_N at the end of the precharge, at most this fraction of VDD
RECOVERED = 0.9         # Q back at a 1, this fraction of VDD
# SENSE_N's discharge is timed from RBL at this fraction of VDD, where the sense pfet is off
RBL_UP = 0.9


def read_waves(table, supply):
    """Delay of a read of 0, RBL when SENSE_N crosses half the supply, and SENSE_N when PRE_N
    rises, from one transient."""
    time = table["time"]
    half = supply / 2
    pre_rise = crossing(time, table["v(pre_n)"], half, rising=True)
    sense_at_pre = float(np.interp(pre_rise, time, table[SENSE_N]))
    if sense_at_pre > PRECHARGED * supply:
        raise MeasureError(f"SENSE_N is at {sense_at_pre:.3f} V when PRE_N rises, above {PRECHARGED:.0%} of the "
                           "supply: the precharge is too short")
    delay = edge_delay(time, table[RWL], table[Q], half, half, trigger_rising=True, target_rising=False)
    sense_rise = crossing(time, table[SENSE_N], half, rising=True, after=pre_rise)
    rbl_at_trip = float(np.interp(sense_rise, time, table[RBL]))
    return delay, rbl_at_trip, sense_at_pre


def inverter_delays(table, supply, trip):
    """The sense inverter's delay from RBL at its trip point to SENSE_N at half the supply, and the
    output inverter's from SENSE_N to Q, on the bench's RBL ramp."""
    time = table["time"]
    half = supply / 2
    sense = edge_delay(time, table["v(srbl)"], table["v(ssense_n)"], trip, half, trigger_rising=False,
                       target_rising=True)
    output = edge_delay(time, table["v(ssense_n)"], table["v(sq)"], half, half, trigger_rising=True,
                        target_rising=False)
    return sense, output


def recovery(table, supply):
    """After the read of 0, from PRE_N falling through half the supply: the time to SENSE_N below
    PRECHARGED of the supply, the time to Q above RECOVERED of it, and SENSE_N's discharge from RBL at
    RBL_UP of the supply to SENSE_N below PRECHARGED, with SENSE_N's level when it starts."""
    time = table["time"]
    half = supply / 2
    pre_rise = crossing(time, table["v(pre_n)"], half, rising=True)
    pre_fall = crossing(time, table["v(pre_n)"], half, rising=False, after=pre_rise)
    sense_before = float(np.interp(pre_fall, time, table[SENSE_N]))
    q_before = float(np.interp(pre_fall, time, table[Q]))
    if sense_before < RECOVERED * supply or q_before > PRECHARGED * supply:
        raise MeasureError(f"when PRE_N falls SENSE_N is at {sense_before:.3f} V and Q at {q_before:.3f} V: "
                           "the read of 0 has not finished, so there is no recovery to time")
    sensed = crossing(time, table[SENSE_N], PRECHARGED * supply, rising=False, after=pre_fall)
    q_back = crossing(time, table[Q], RECOVERED * supply, rising=True, after=pre_fall)
    rbl_up = crossing(time, table[RBL], RBL_UP * supply, rising=True, after=pre_fall)
    start = float(np.interp(rbl_up, time, table[SENSE_N]))
    # the hand estimate (bench sense_hand) times SENSE_N's fall from the supply
    if start < RECOVERED * supply:
        raise MeasureError(f"SENSE_N is already at {start:.3f} V when RBL passes {RBL_UP * 100:.0f} % of the supply, so its "
                           "discharge does not start from the supply as the hand estimate takes it")
    return (sensed - pre_fall) * 1e9, (q_back - pre_fall) * 1e9, (sensed - rbl_up) * 1e9, start


def hand_estimate(rbl_cap_ff, read_stack_ua, keeper_ua, supply, trip, sense_ns, output_ns):
    """Read delay in ns: RBL discharged from the supply to the sense trip by the read stack less
    the code-3 keeper, then the two inverter delays."""
    net_ua = read_stack_ua - keeper_ua
    if not net_ua > 0:
        raise MeasureError(f"the keeper ({keeper_ua:.3g} uA) is not weaker than the read stack ({read_stack_ua:.3g} uA)")
    if not 0 < trip < supply:
        raise MeasureError(f"the sense trip {trip:.3g} V is not between 0 and the supply")
    if not rbl_cap_ff > 0:
        raise MeasureError(f"the RBL capacitance {rbl_cap_ff:.3g} fF is not positive")
    discharge_ns = rbl_cap_ff * 1e-15 * (supply - trip) / (net_ua * 1e-6) * 1e9
    return discharge_ns + sense_ns + output_ns


def measure(folder, environment=None):
    environment = os.environ if environment is None else environment
    folder = Path(folder)
    supply = supply_of(environment)
    code3 = read_table(folder / "read_code3.txt", COLUMNS)
    code0 = read_table(folder / "read_code0.txt", COLUMNS)
    heavy = read_table(folder / "read_q50.txt", COLUMNS)
    values = printed(folder / "run.log", PRINTED)

    delay3, rbl_at_trip, sense_at_pre = read_waves(code3, supply)
    delay0, _, sense_at_pre0 = read_waves(code0, supply)
    delay_heavy, _, sense_at_pre_heavy = read_waves(heavy, supply)
    sense_ns, output_ns = (d * 1e9 for d in inverter_delays(code3, supply, values["sense_trip_v"]))
    hand = hand_estimate(values["rbl_cap_ff"], values["read_stack_ua"], values["keeper_code3_ua"], supply,
                         values["sense_trip_v"], sense_ns, output_ns)
    sense_recovery, q_recovery, discharge, start = recovery(code3, supply)
    return [("read_delay_ns", delay3 * 1e9), ("read_delay_code0_ns", delay0 * 1e9),
            ("read_delay_q50_ns", delay_heavy * 1e9),
            ("rbl_at_trip_v", rbl_at_trip), ("sense_n_at_pre_v", max(sense_at_pre, sense_at_pre0, sense_at_pre_heavy)),
            ("sense_delay_ns", sense_ns), ("output_delay_ns", output_ns), ("read_hand_ns", hand),
            ("sense_recovery_ns", sense_recovery), ("q_recovery_ns", q_recovery),
            ("sense_discharge_ns", discharge), ("sense_discharge_start_v", start)]


if __name__ == "__main__":
    sys.exit(main(measure))
