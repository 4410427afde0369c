# figs.sh: sourced by the benches' scripts that read "name = number" files (command_env.sh,
# div_margin.sh, crossings.sh, model_figures.sh). bench_name names the script in messages.
#   fig NAME FILE       the figure NAME of FILE (its last line of that name); fails (status
#                       1, nothing printed) when FILE has none
#   show NAME KEY FILE  prints "NAME = value" of FILE's figure KEY, and ends the script
#                       (exit 1) when FILE has no such figure: a missing figure is never
#                       printed empty
fig() { awk -v k="$1" '$1 == k && $2 == "=" { v = $3; found = 1 } END { if (!found) exit 1; print v }' "$2"; }
show() {
  local v
  v=$(fig "$2" "$3") || { echo "${bench_name:-$(basename "$0" .sh)}: no figure $2 in $3" >&2; exit 1; }
  echo "$1 = $v"
}
