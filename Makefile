# rampart-quad build and test targets
CONFIG := signoff/quadclk.toml
CORNER ?= tt
FIN ?= 6.4e9
PYTHON_EXE ?= /opt/eda/bin/python3
BLOCK_BENCHES := dcc_cell qec_cell retime high_time bit_step tspc_div2 sacomp dcc_det qec_det chop

.PHONY: test pytest signoff loop model trim path range reach supply glitch jitter logic flow benches crossings plot plot-codes plot-jitter plot-layout wires mismatch cost clean

# the test command of CI: unit tests, then the whole sign-off
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off verdict is neither PASS nor OPEN"; exit 1; }
	@echo "== pending items (signoff/pending)"; cat signoff/pending

# whole loop, or the model from reset, at one corner, while designing
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# trim range at both code ends (its rows stand at ff_cold), and jitter for supply ripple
range:
	signoff sim $(CONFIG) range --corner $(CORNER)

supply:
	signoff sim $(CONFIG) supply --corner $(CORNER)

# the DCC's reach at 45 and 55 % input duty, 4.8 GHz, with mismatch seeds
reach:
	signoff sim $(CONFIG) reach --corner $(CORNER)

# code updates through the code latches and bitdrv at one corner
glitch:
	signoff sim $(CONFIG) glitch --corner $(CORNER)

# output paths over mismatch seeds at one corner and rate
path:
	signoff sim $(CONFIG) path --corner $(CORNER) --at fin=$(FIN) --out build/signoff/path_$(CORNER)_$(FIN)

# detector and trim with mismatch at one corner and rate
trim:
	signoff sim $(CONFIG) trim --corner $(CORNER) --at fin=$(FIN) --out build/signoff/trim_$(CORNER)_$(FIN)

# random jitter estimate of the I path at one corner, and its plot by stage
jitter:
	signoff sim $(CONFIG) jitter --corner $(CORNER) --out build/signoff/jitter_$(CORNER)

plot-jitter:
	python3 doc/plot_jitter.py build/signoff/jitter_$(CORNER)/spec/jitter/$(CORNER)/jitter.json doc/jitter_sources.png \
	  --run "bench jitter on $$(git rev-parse --short HEAD)"

# the logic's own benches around the model
logic:
	signoff sim $(CONFIG) logic
	signoff sim $(CONFIG) reset

# the logic through the kit's stock OpenROAD flow, from nothing into build/flow
flow:
	flow/run.sh build/flow

# routed logic from the last make flow
plot-layout:
	$(PYTHON_EXE) doc/plot_layout.py build/flow doc/logic_layout.png

# block benches at one corner, outside sign-off
benches:
	@for bench in $(BLOCK_BENCHES); do \
	  echo "== $$bench $(CORNER)"; \
	  harness/run_block.sh benches/$$bench.sp $(CORNER) && \
	  grep -E '^[a-z_0-9]+ += ' build/bench/$${bench}_$(CORNER)/run.log; \
	done

# each block's shortest bench at the four crossing corners, written to doc/crossings.md
crossings:
	python3 -m harness.crossings

# lock transient plot from the last loop run at tt
plot:
	python3 doc/plot_lock.py build/signoff/quadclk/spec/loop/tt/lock_data.txt doc/lock_transient.png

# delay against code of both cells at the three corners, from the last whole sign-off run
plot-codes:
	python3 doc/plot_codes.py $(foreach corner,tt ss_hot ff_cold,build/signoff/quadclk/spec/model/$(corner)/blocks_6.4g/model_params.txt) \
	  --title "Delay against code, bench model at 6.4 GHz, $$(git rev-parse --short HEAD) (schematic)"

# benches trim and path over 64 seeds at every corner and rate, outside CI
mismatch:
	python3 doc/mismatch.py --jobs 8

# every bench with the wire loads doubled, outside CI (about 300 CPU minutes)
wires:
	python3 doc/wire_loads.py --jobs 8

# CPU of every bench at tt against an older tree, both run side by side (BEFORE=rev)
cost:
	harness/cost.sh $(BEFORE)

clean:
	rm -rf build
