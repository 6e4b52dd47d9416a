# Parallel builds of the drawn core

The second clean-clone CI run of this change (commit a5cb315) failed one planted fault without simulating it: the two faults that rebuild the layout ran `make layout` at the same time in their own copies, and one build stopped at import. The kit's PCell library writes each preprocessed module to a fixed name in the temporary folder and deletes it after loading, so the second build found the first one's file gone (FileNotFoundError on rfnmos_code_pre.py). layout/output_stage.py now gives each run a temporary folder of its own before it loads the library, and three builds started together wrote the same layout. The next clean-clone CI run (commit 493848b) caught all five faults.
