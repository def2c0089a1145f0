Model stamp open to bytecode caches
===================================

The stamp that lets every characterisation take the model benches built by ``make deps`` was a digest of every file under ``model/`` and ``rtl/``. The benches import ``model/stateye.py``, and a Python that writes bytecode would then leave ``model/__pycache__`` behind after the stamp was made, so every later bench would have found the sources changed and built its own models again, about 40 CPU seconds each, with no message. The clean-clone CI run of d8c224d took the prebuilt models in all six model and lane benches, so it did not happen there; it was found on reading the change.

Cause
-----

The digest took every file below the two folders, generated caches included.

Fix
---

``source_digest`` leaves out files under ``__pycache__``. ``test_source_digest_leaves_out_bytecode_caches`` adds a cache and checks that the digest stays, and that a new source file still changes it.
