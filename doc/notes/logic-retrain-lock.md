# Retrain from idle and the master lock

HOME ramped the data code to 0 but left the master where tracking had put it. The detectors
repeat every strobe period, so a master more than two UI above data code 0 locked one period
later and N came out as three UI. LOCK also counted a fixed number of words, and a master that
stops at the first zero vote of a zone never sees the other sign.

Fix: HOME drives the master to MASTER_START (40, 0.85 UI at ss_cold and below one UI at every
corner) and the edge offset to 20, and leaves for LOCK only when both are there. LOCK takes N
MASTER_LOCK_WORDS counted words after the master first gives a zero settled vote or one of the
sign opposite to the settled vote before it, and fails when the master reaches 255 on the way.
N is accepted between the bounds register's minimum (32) and maximum (227, the largest N that
leaves a window of legal data codes with DRIFT_ROOM on each side).

The logic bench's detectors now read the link's table at every master code, so an alias on a
later period shows. `retrain_idle_tt` moved the data code to 96 (master 179 against two UI of
170) and retrained to N 87 against 85.0; `retrain_idle_ss_cold` moved it to 57 (master 103
against 94) and retrained to N 49 against 47.1.
