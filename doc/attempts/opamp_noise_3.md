# Op-amp noise budget, attempt 3

Route: long bleed devices alone, kept; then the folded first stage that replaced the bleed devices.

Run: `signoff sim signoff/chanfilter.toml opamp_ac` at the corners, schematic, then with the drawn core extracted.

Result: 4.02 to 4.10 nV/rtHz on the schematic with the bleed devices; 3.99 nV/rtHz at ff_hot on the extracted folded core, which is the figure of the design.
