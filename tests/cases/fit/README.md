The four JSON files here were written by `make fit` (`python -m gila fit`) into `build/fit` and copied here unchanged, so that the sizing tests run without ngspice. `tests/test_cases.py` sizes `specs/default.toml` and every specification in `tests/cases` but `sigma_tight` and `sigma_wide`, which `make predict` sizes, from them. They are replaced by copying a fresh `build/fit` whenever the fit changes.
