// ----------------------------------------------------------------------------
// activity_window.v   controller switching dump over a window in lock
// ----------------------------------------------------------------------------
// A second root beside the controller. The dump opens at the lock flag's
// first rise and closes window_ns later, and holds the controller alone.
// $dumpoff writes every signal as x, so the reader cuts the file there.

`timescale 1ns / 1ps

module activity_window;

    string path;
    real   length_ns;

    initial begin
        if (!$value$plusargs("window_vcd=%s", path))
            $fatal(1, "activity_window: no +window_vcd");
        if (!$value$plusargs("window_ns=%f", length_ns))
            $fatal(1, "activity_window: no +window_ns");

        // Window in lock
        @(posedge rumflo_ctrl.lock);
        $dumpfile(path);
        $dumpvars(0, rumflo_ctrl);
        #(length_ns);
        $dumpoff;
        $dumpflush;
    end

endmodule
