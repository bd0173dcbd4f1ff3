# Deliberate test bug: in a copy of block/taps.tcl the verdict lines ("tap spacing: PASS: ..." and "tap spacing: FAIL: ...") are no longer printed; the script still exits 0 or 1
s,^\(\s*\)puts "tap spacing: \(PASS\|FAIL\): ,\1puts -nonewline "" ; list ",
