# final report digits

# Print four decimals in the final report, so that a miss of a few picoseconds does not read as
# zero slack. The hook is sourced inside a procedure, hence the global name.
set ::sta_report_default_digits 4
