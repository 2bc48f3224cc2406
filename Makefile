PYTHON ?= python3
CORNER ?= tt
FREF ?= 2.5e9

.PHONY: loop test unit signoff line pd bias div clean

# transistor loop at one corner, with the lock transient plot
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) --fref $(FREF) --plot doc/lock_transient.png

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/dll.toml

# one deck bench at one corner, while designing
line pd bias div:
	signoff sim signoff/dll.toml $@ --corner $(CORNER)

clean:
	rm -rf build
