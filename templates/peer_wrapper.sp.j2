* EVADE peer wrapper for CharLib: {{ cell }} with its bulk pins tied to the rails.
* CharLib wires every subckt port it does not know (not an input, the output, or a named
* supply) to one floating node, so the kit cell's VPB/VNB are tied here: VPB->VPWR, VNB->VGND.
* Ports: inputs, output, then the supplies named in the CharLib config (named_nodes).
.subckt {{ wrapper }} {{ inputs | join(' ') }} {{ output }} {{ vpwr }} {{ vgnd }}
X0 {{ connections | join(' ') }} {{ cell }}
.ends {{ wrapper }}

* the kit's own subckt, copied verbatim from {{ source }}
{{ subckt }}
