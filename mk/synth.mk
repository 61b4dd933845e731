# element values of the four networks
synth:
	$(PYTHON) -m cistap.synth --out circuits
