import numpy as np

import rig
from rig import figure, measure

FIRST_DBM = -40.0
LAST_DBM = 0.0
STEP_DB = 2.0


def bench(work):
    pick = rig.sweep(work)
    p_avail_dbm, p_out_dbm = rig.large_signal(work, "p1db", pick.code, FIRST_DBM, STEP_DB, LAST_DBM)
    ip1db_dbm = measure.input_p1db_dbm(p_avail_dbm, p_out_dbm)
    gain_db = float(np.mean((p_out_dbm - p_avail_dbm)[:3]))

    figure("code", pick.code)
    figure("gain_db", gain_db)
    figure("ip1db_dbm", ip1db_dbm)


if __name__ == "__main__":
    rig.run(bench)
