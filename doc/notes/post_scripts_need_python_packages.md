# Python packages for the post scripts

A `signoff sim` of the p1db bench on a machine where `make all` had run ended with "the post of bench p1db exited with 1: ModuleNotFoundError: No module named 'skrf'". The target `all` builds the netlists and layouts only, while `benches/rfmeasure.py` imports scikit-rf for every post script.

Run `make python_packages` once before simulating a bench that has a post script. The targets `test`, `signoff`, `crossings` and `touchstone` already depend on it. The deck's data files stay in the run folder, so you can rerun a failed post script by hand with `SIGNOFF_DIR` set to that folder.
