Monitor leakage at 125 C
========================

With PEN low the monitor drew 0.82 uA at fs_high, 125 C and 0.59 uA at ff_low, 125 C
(switching bench, schematic), against 0.002 uA at tt, 27 C. The row current_disabled holds
0.5 uA at tt, but a monitor that is off most of its life should draw leakage only. The
current came from devices at the minimum length with the whole supply across them: the
enable switches between each copy and its sense device, the supply switch of the follower
and the inverters that buffer PEN and PSEL.

Those devices are now at l 0.5. Their resistance is of no account at the monitor's microamps
and microsecond edges. The disabled current then fell under 0.001 uA at 125 C at every
corner. The monitor as it stands, with the slow gate and the charge return added since,
draws at most 0.023 uA at 125 C (the CI run at commit 42fc0a6).
