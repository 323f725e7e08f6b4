# gust SDF view of the paths at ${corner}
# written by ${generator} with ${command}

${procedures}

# design
read_liberty ${liberty}
read_verilog ${verilog}
link_design top

# Read the SPEF for the cells' loads, then the SDF. Its INTERCONNECT delays
# replace OpenSTA's own delays on the wired nets.
read_spef ${spef}
read_sdf ${sdf}
${calculator}
# inputs, loads and side inputs
${constraints}

# Disable the side pins and the arcs of other side states before the first
# report. OpenSTA 3.1.0 merges the slews of all of them into the output.
${disables}

# both input edges of every path
${reports}

# List every net arc, annotated or not, for the check of the wires. A net
# arc counts as annotated only when the SDF gives it both edges.
report_annotated_delay -net -from_in_ports -to_out_ports -report_annotated -report_unannotated -max_lines ${lines} > ${annotation}
