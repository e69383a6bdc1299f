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
