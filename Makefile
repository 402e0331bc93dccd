# ilotrimfrontend
PYTHON ?= /usr/bin/python3
CONFIG := signoff/frontend.toml
export PDK_ROOT ?= /opt/pdk

.PHONY: test unit signoff trim trim-mc lock clean

# README's test command: unit tests, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

signoff:
	@echo "== pending items"
	@cat signoff/pending
	signoff run $(CONFIG)

# production trim at the typical corner
trim:
	$(PYTHON) -m trim run --corner typical

# trim of 200 fixed-seed mismatch samples at the slow corner
trim-mc:
	$(PYTHON) -m trim mc --samples 200

lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

clean:
	rm -rf build
