# input 1 dB compression at 28 GHz, tt and ss_hot (no CI bench)
COMPRESSION_CORNERS := tt ss_hot

.PHONY: compression
compression: all
	@mkdir -p $(BUILD)/compression
	@set -e; pids=""; status=0; \
	for corner in $(COMPRESSION_CORNERS); do \
	  echo "compression: $$corner into $(BUILD)/compression/$$corner"; \
	  signoff sim benches/compression.toml compression --corner $$corner --samples 0 -j 1 \
	    --out $(BUILD)/compression/$$corner > $(BUILD)/compression/$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(COMPRESSION_CORNERS); do \
	  echo "== $$corner"; \
	  $(PYTHON) -m cistap.compression_post $(BUILD)/compression/$$corner/spec/compression/$$corner || status=1; \
	done; \
	[ $$status -eq 0 ] || echo "compression: a run failed, see $(BUILD)/compression/*.log"; \
	exit $$status
