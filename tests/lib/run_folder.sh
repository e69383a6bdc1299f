# fresh_run_folder RUN DECK: empties RUN and puts DECK in it as deck.sp
fresh_run_folder() {
  rm -rf "$1"
  mkdir -p "$1"
  cp "$2" "$1/deck.sp"
  # $PDK names another kit, so the run folder loads the kit's PSP models itself
  cat >"$1/.spiceinit" <<'END'
osdi '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
END
}

# run_plain_deck RUN: runs RUN/deck.sp in ngspice and calls the caller's fail on an error. ngspice
# exits 0 after most errors, so its log is read too.
run_plain_deck() {
  if ! (cd "$1" && ngspice -b deck.sp >ngspice.log 2>&1); then
    tail -n 20 "$1/ngspice.log" >&2
    fail "ngspice failed, see $1/ngspice.log"
  fi
  if grep -n -i -e error -e failed "$1/ngspice.log" >&2; then
    fail "ngspice reported the lines above in $1/ngspice.log"
  fi
}
