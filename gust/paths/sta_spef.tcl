# gust SPEF view of the paths at ${corner}
# written by ${generator} with ${command}

${procedures}

# design
read_liberty ${liberty}
read_verilog ${verilog}
link_design top
${parasitics}
${calculator}
# inputs, loads and side inputs
${constraints}

# Disable the side pins and the arcs of other side states before the first
# report. OpenSTA 3.1.0 merges the slews of all of them into the output.
${disables}

# both input edges of every path
${reports}
