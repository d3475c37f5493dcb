MDAC restart, attempt 2: VCMI_SHA held stiff
============================================

On a copy of the design of attempt 1, VCMI_SHA was held stiff, to remove the
kick that reaches the MDAC outputs through the SHA's sampling capacitors at the
start of phi2.

Result at ff, from ``signoff sim signoff/seicycle.toml restart_mdac --corner ff``
on that copy: the output branch restarts in 29.7 ns, but the common-mode
branches (top sources and error-amplifier loads) then take 43.6 ns, so the row
is still missed and ff has a common-mode settling problem of its own. Not kept.
