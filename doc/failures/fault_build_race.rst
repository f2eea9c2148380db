Two fault builds drawing the bank at once
=========================================

Seen
----
In the ``.ci/run`` of the version that added the model's planted fault, the faults check of signoff/fbar_osc.toml failed: the build of msb_extra_unit (``make bank pex`` in its copy) stopped in the kit's PCell library with ``FileNotFoundError: /tmp/via_stack_code_pre.py``. The other bank fault, xd_fixed_stale, was built at the same time and was caught by after_trim, and sar_short_wait was caught by controller_bench. Every one of the 27 spec items passed in that run.

Cause
-----
The kit's PCell library writes its preprocessed via-stack code to a file of a fixed name in the temporary folder and reads it back. Two KLayout drawings started at once by two fault builds share that folder, and one removed the file while the other was reading it.

Fix
---
The Makefile gives each drawing its own temporary folder under build/tmp (TMPDIR), so builds in two copies of the project no longer share the file. The next ``.ci/run``, on a clean clone, built both bank faults at once and caught all three faults.
