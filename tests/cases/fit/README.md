The four JSON files here were written by `make fit` (`python -m gila fit`) into `build/fit` and copied here unchanged, so that the sizing tests run without ngspice. `tests/test_cases.py` sizes every specification in `tests/cases` and `specs/default.toml` from them. They are replaced by copying a fresh `build/fit` whenever the fit changes.
