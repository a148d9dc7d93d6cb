# CAYLO

## Registers

The slice logic (`rtl/caylo_slice.sv`) has a synchronous register port on the 1 GHz clock, with
32-bit words. Read data comes three cycles after the read, together with a one-cycle pulse on
`reg_rvalid`, and stays on `reg_rdata` until the next read returns. A read can be issued in every
cycle, and reads return in the order they were issued.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x000 | ID | ro | 0xCA710001 |
| 0x001 | CONTROL | rw | [0] start training, self-clearing; [1] start scan, self-clearing; [3:2] pattern (0 PRBS7, 1 PRBS31, 2 marker, 3 idle); [4] clear error counters, self-clearing; [5] whole-word PRBS check |
| 0x002 | LANE_ENABLE | rw | [15:0] one bit a lane, reset 0xFFFF |
| 0x003 | SCAN_CONFIG | rw | [3:0] lane; [5:4] slicer; [7:6] delay stride, log2; [9:8] reference stride, log2 |
| 0x004 | TRAINED | ro | [15:0] lanes trained without a flag |
| 0x005 | FLAGGED | ro | [15:0] lanes that ended training with a flag |
| 0x006 | BUSY | ro | [15:0] lanes training; [16] scan busy; [17] scan done |
| 0x100 + 16k | LANE_STATUS | ro | [2:0] step; [3] trained; [4] busy; [5] word clock active; [8] dead transmitter; [9] trim; [10] I sweep; [11] Q search; [12] eye-centre trim; [13] word lock; [14] time-out; [15] word clock lost; [19:16] untrimmable slicers; [24:20] bit slip; [25] gearbox phase |

## Design notes

### Runtime re-centre

RECENTRE in CONTROL re-centres every enabled lane that is trained.

| Step | Host writes or waits for | Why |
|---|---|---|
| 1 | CONTROL = FAR, DATA, RECENTRE | the local receivers start |

## Results

### Re-centre after drift

| Figure | tt | ss | ff |
|---|---|---|---|
| Re-centre of 16 lanes (µs) | 2.24 | 1.92 | 2.53 |

![Sampling error against temperature](doc/recentre_drift.png)
