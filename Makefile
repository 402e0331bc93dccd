# ilotrimfrontend
PYTHON ?= /usr/bin/python3
CONFIG := signoff/frontend.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: test unit signoff layout extract picture datasheet model model-yield trim trim-mc thd-long startup-mc trim-hot crossings lock clean vout-hold

# README's test command: unit tests, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

signoff: extract
	@echo "== pending items"
	@cat signoff/pending
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

# stage1 drawn with the kit's PCells
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: build/stage1.gds

build/stage1.gds: layout/stage1.py
	@mkdir -p build
	$(KLAYOUT_ENV) klayout -zz -r layout/stage1.py

# Magic's extraction with each transistor's fingers merged, which simulates
# about six times faster than 600 separate fingers of AMP1's pair
extract: build/stage1_merged.spice

build/extracted/stage1.spice: build/stage1.gds
	signoff extract signoff/stage1.toml stage1 -D merged=

build/stage1_merged.spice: build/extracted/stage1.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# the committed picture of the layout
picture: build/stage1.gds
	$(KLAYOUT_ENV) klayout -zz -r layout/render.py

# the datasheet's plots and results table from the last sign-off run, and the area
datasheet: picture
	$(PYTHON) doc/plots.py
	$(PYTHON) layout/area.py

# the channel model against the transistors at one corner (CORNER=typical, slow or fast)
CORNER ?= typical
model:
	$(PYTHON) -m model run --corner $(CORNER)

# trim yield at the slow corner predicted by the model from 100 seeded block runs
model-yield: JOBS ?= 8
model-yield:
	$(PYTHON) -m model yield --seeds 100 --first-seed 3001 --dies 20000 --jobs $(JOBS)

# production trim at the typical corner
trim:
	$(PYTHON) -m trim run --corner typical

# trim of 200 fixed-seed mismatch samples at the slow corner, seeds 1001 to 1200
trim-mc: JOBS ?= 8
trim-mc:
	$(PYTHON) -m trim mc --samples 200 --first-seed 1001 --jobs $(JOBS)

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

clean:
	rm -rf build

# THD after 2 s of the tone at slow and fast, 1.08 V, 0 and 70 C (outside CI)
LONG_CASES := slow:0 slow:70 fast:0 fast:70
thd-long: JOBS ?= 4
thd-long:
	@mkdir -p build/thd-long
	@printf '%s\n' $(LONG_CASES) | tr : ' ' | xargs -P $(JOBS) -n 2 sh -c \
	    '$(PYTHON) -m blocksim benches/long/thd_long.sp --corner $$0 --temp $$1 --vdd 1.08 \
	        --out build/thd-long/$${0}_$${1}C > build/thd-long-$${0}_$${1}C.log 2>&1' || true
	@for case in $(LONG_CASES); do \
	    corner=$${case%%:*}; temp=$${case##*:}; folder=build/thd-long/$${corner}_$${temp}C; \
	    echo "== $$corner, $$temp C, 1.08 V"; grep -E "^vout_shift_mv =" $$folder/run.log || exit 1; \
	    SIGNOFF_DIR=$$folder $(PYTHON) -m measure.thd || exit 1; \
	done

# power-up with 30 fixed-seed mismatch samples at fast and at slow (outside CI)
startup-mc: JOBS ?= 4
startup-mc:
	signoff sim $(CONFIG) startup --corner fast --samples 30 -j $(JOBS) --out build/startup-mc-fast
	signoff sim $(CONFIG) startup --corner slow --samples 30 -j $(JOBS) --out build/startup-mc-slow

# trim at 70 C for every process at 1.08 and 1.32 V (outside CI)
HOT_CASES := typical:1.08 typical:1.32 slow:1.08 slow:1.32 fast:1.08 fast:1.32
trim-hot: JOBS ?= 6
trim-hot:
	@mkdir -p build/trim-hot
	@printf '%s\n' $(HOT_CASES) | tr : ' ' | xargs -P $(JOBS) -n 2 sh -c \
	    '$(PYTHON) -m trim run --corner $$0 --temp 70 --vdd $$1 > build/trim-hot/$${0}_$${1}V.log 2>&1' || true
	@for case in $(HOT_CASES); do \
	    corner=$${case%%:*}; vdd=$${case##*:}; echo "== $$corner process, 70 C, $$vdd V"; \
	    grep -E "^(flo_hz|code|vpr_v|vsg_replica_v) =" build/trim-hot/$${corner}_$${vdd}V.log || exit 1; \
	done

# each block's shortest bench at slow and 70 C, and at fast and 0 C, both at 1.08 V (outside CI)
CROSSING_BENCHES := ac amp1_loop amp2_loop
crossings: JOBS ?= 3
crossings:
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner slow --at temp=70 --at vdd=1.08 -j $(JOBS) --out build/crossing-slow-hot
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner fast --at temp=0 --at vdd=1.08 -j $(JOBS) --out build/crossing-fast-cold

# vout over 20 s from the settled channel at fast and at ss, 70 C, 1.08 V (outside CI)
vout-hold:
	@mkdir -p build/vout-hold
	$(PYTHON) -m powerup.hold --corner fast --out build/vout-hold/fast > build/vout-hold/fast.log 2>&1 & \
	$(PYTHON) -m powerup.hold --corner slow_hot --out build/vout-hold/slow_hot > build/vout-hold/slow_hot.log 2>&1; \
	wait
	@for case in fast slow_hot; do echo "== $$case"; grep -E "^vout_" build/vout-hold/$$case.log || exit 1; done
